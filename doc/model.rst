Ring model
==========

macdor/model.py describes the double-balanced ring by its switching functions
and takes every parameter from block benches run at the same corner and seed.
It gives the conversion gain, the DC offset, the LO leakage at the IF nodes
and the second-order product, hence IIP2. The specification holds it to the
transistors' conversion gain within 1 dB at each corner, and judges IIP2 on it
alone.

Equations
---------

Each switch k joins an RF pin to an IF node under one gate. Its channel
conductance g_k is a function of the gate-to-channel voltage, and its
conductance falls as the channel rises by h_k = dg_k/dv at a fixed gate. The
current from pin x to node y is the integral of the conductance over the
channel, which to second order in the small signals is

    i_xy = g_k(v_g(t) - V_ch) (v_x - v_y) + (h_k / 2) (v_x^2 - v_y^2)

where V_ch is the DC level of the ring (the TIA's input level) and v_g(t) is
the gate waveform with its DC level and first three harmonics. Over one LO
period g_k(t) and h_k(t) are sampled at 1024 points and expanded into
harmonics, so every node carries phasors at f + n f_LO for n from -9 to 9 and
the linear part becomes a conversion matrix (Toeplitz in the harmonics of
g_k).

The terminations are the floating 100 ohm source with 50 kohm from each pin to
VCM on the RF side, and on the IF side the TIA as a 2 x 2 input impedance
matrix Z(f) and a transimpedance row T(f) to the differential output, both
measured on the same harmonic grid. The full matrix matters: a current into
one input alone sees about 1.1 kohm, mostly the common-mode path through Rf,
while the differential input is about 20 ohm. The unknowns are the two pin
voltages and the two currents into the TIA, and the output is T times those
currents at n = 0.

- Gain is the IF output over the differential pin voltage at LO + 10 MHz, as
  the macro bench takes it.
- IIP2 uses two tones of equal EMF at LO + 10 MHz and LO + 20 MHz. The f2 - f1
  part of v^2 at every node, times h_k(t), is a current source in each switch
  on the 10 MHz grid, and the system is solved again for the output. The
  intercept is the EMF at which the extrapolated fundamental and IM2 outputs
  meet, quoted as available power of the 100 ohm source.
- The TIA adds a product of its own, H2 V(f2) conj(V(f1)) at the output,
  where V(f1) and V(f2) are the output phasors of the two tones (peak,
  e^{j omega t}) and H2 is a complex coefficient in 1/V. It is added to the
  ring's IM2 output before the intercept. A symmetric TIA driven
  differentially has none, so H2 comes from mismatch.
- DC offset and LO leakage come from the gate feedthrough: an overlap
  capacitance to each terminal and a channel charge proportional to g_k,
  half to each terminal, driven by the gate waveform and mixed by the ring on
  the DC grid. The leakage is quoted like the isolation bench, the smaller
  gate amplitude over the larger IF-node amplitude at f_LO.

Inputs
------

The two command benches model_gain and model_iip2 list the six leaf blocks in
``cell``, so the quad, trim bank and OTA come in extracted, and run these decks
through the sign-off header and cells in their run folder.

.. list-table::
   :header-rows: 1

   * - deck
     - circuit
     - what the model takes
   * - bench/model_switch.sp
     - the quad on sources at VCM, VCM and VGB from the bias block
     - each switch's conductance against gate voltage with the channel 20 mV
       low, at VCM and 20 mV high; gate capacitance on and off
   * - bench/model_balun.sp
     - balun, trim bank at the chosen code, lo_bias and bias, the quad as
       load with the core's 8 fF of wire on each gate net
     - DC level and first three harmonics of LOP and LON
   * - bench/model_tia.sp
     - the TIA with the bias block, the RF pins' bias resistors and the
       macro's IF load, a unit AC current into one input at a time; then
       two transients of 200 ns with differential currents of 12.5 uA at
       10 and 20 MHz from 166 ohm across the inputs, the 20 MHz one
       reversed in the second run
     - Z and T on the grids 1 kHz, 10 MHz and 20 MHz plus every multiple of
       the LO to the ninth; the input DC level; H2 from the output over
       100 to 200 ns, the sum of the runs giving the fundamental and the
       difference the 20 MHz tone and the product
   * - bench/model_core.sp (model_gain only)
     - the core with its enables high from the start, LO and RF from 0,
       reltol 1e-3 and a 4 ps ceiling as in the macro bench
     - the transistors' gain over the IF period from 40 ns

A missing, garbled or empty record, an ngspice error, a gate swing under
0.1 V, a TIA record without a grid point or a two-tone pair whose 20 MHz tone
is not reversed stops the model with an error. Each
bench draws its own mismatch, so the switches of model_switch are not the
same draw as the quad that loads the balun; each figure is one sample of the
same statistics. The two-tone transients run in the same deck as the AC grids,
so H2 and Z come from one draw of the TIA.

The term was first checked on the amplifier before the input resistors, on
the schematic OTA at tt (``signoff sim`` with ``--schematic``). H2 is 2e-6 /V without mismatch and 7e-5 to 1.2e-3 /V, with
no preferred phase, over the ten seeds of model_iip2, whose worst seed falls
from 52.8 dBm without the term to 39.3 dBm with it. Without mismatch the model
gives 94.8 dBm (110.4 dBm without the term), while the two-tone transient of
the core (bench/iip2_check.sp) gives 53.9 dBm. The same transient with the
OTA replaced by ideal amplifiers gives 49.4 dBm, so that floor comes from the
ring and its drive, which the model does not describe, and not from the TIA.

Over ten seeds the core's transient gives 32.8 to 50.8 dBm (median 43.5 dBm)
with tones of 8.9 mV EMF, against 39.3 to 71.0 dBm (median 48.0 dBm) from the
model, whose draws are not the core's. At the transient's own 35.6 mV it gives
16.4 to 42.1 dBm, because the product grows faster than the square at that
output level (0.34 V a tone), as it does in the TIA deck at 0.25 V. We
therefore take H2 at 32 mV a tone and compare the model with the transient at
small tones.

Agreement
---------

The balun first saw the quad without the core's wire load and gave 5 % more
gate swing than the core, which put the model 0.7 dB high at tt. With the
wire load in the balun deck the model agrees within 0.1 dB
(model_gain in the CI run of commit ab96850, extracted core, no mismatch):

.. list-table::
   :header-rows: 1

   * - corner
     - model
     - transistors
     - error_db
   * - tt
     - 23.698 dB
     - 23.648 dB
     - 0.051
   * - ss
     - 25.055 dB
     - 24.959 dB
     - 0.096
   * - ff
     - 22.696 dB
     - 22.689 dB
     - 0.007

The transistors' figures match the macro bench's gain after READY (23.65,
24.94 and 22.69 dB). model_gain takes about one CPU minute a corner, most of
it the core transient, and model_iip2 about 8 CPU seconds a seed.

The second-order part was checked once against two-tone transients of the
core at tt without mismatch: bench/model_core.sp with the RF source replaced by
two sources of 17.8 mV EMF each at 5.81 and 5.82 GHz in series, reltol 1e-4,
run twice with the sign of the second tone reversed so that the IM2 at 10 MHz
separates from the first tone's IF. These decks were run by hand and are not
kept.

.. list-table::
   :header-rows: 1

   * - core
     - transistors
     - model
   * - as drawn
     - 53.1 dBm
     - 65.5 dBm
   * - one Rf (xrf1) 1 % long
     - 32.8 dBm
     - 29.2 dBm

A third case with one switch of the extracted quad at 0.8 of its width gave
30.3 dBm in transistors with the tones at LO + 10 and LO + 30 MHz (IM2 at
20 MHz), against 26.5 dBm from the model at its own tones. The model follows
the mechanisms that mismatch brings in to about 4 dB and errs low. It misses
a floor near 53 dBm in the drawn core without mismatch, which it puts at
65 dBm.

Unit tests (tests/test_model.py) hold the equations to known answers: an
ideal balanced ring converts at exactly 2/pi of Rf/Ron with no DC or
second-order output; an amplifier of gain 10^12 gives 2/pi within 1e-5; a
loop gain of 2 at -90 degrees costs 0.969 dB; one switch with a body term h0
gives Rf h0/16 of IM2 per volt squared; the phase error's share of the DC
offset reverses with the phase error; a ring product and a TIA product 20 dB
apart each give their own intercept, whichever is the larger; and missing or
garbled bench data fails.

IIP2
----

IIP2 meets its row at every corner. In the CI run of commit 8fdf3e9
(``signoff run signoff/macdor.toml``, extracted OTA and quad) the worst of
the ten seeds is 53.0, 48.5 and 49.2 dBm at tt, ss and ff, against 40 dBm.
model_iip2 prints the ring's part and the TIA's part beside the total, each
as the intercept that part alone would give:

.. list-table::
   :header-rows: 1

   * - corner
     - total, worst of 10
     - ring's part, worst of 10
     - TIA's part, worst of 10
     - total, median
   * - tt
     - 53.0 dBm (seed 6)
     - 54.7 dBm
     - 57.9 dBm
     - 59.6 dBm
   * - ss
     - 48.5 dBm (seed 5)
     - 50.6 dBm
     - 47.3 dBm
     - 57.2 dBm
   * - ff
     - 49.2 dBm (seed 6)
     - 58.5 dBm
     - 52.8 dBm
     - 60.5 dBm

The TIA's part meets the 44 dBm that the row needs beside the ring's part at
every corner, and misses the 51 dBm aim at ss. The stretch row (50 dBm) is
met at tt only. The 300 seeds of model_iip2 at tt (``make seeds-iip2`` on the
circuits of commit fb16c8f, doc/iip2_seeds.csv) give a median of 62.5 dBm, a tenth percentile of
55.8 dBm and a worst of 49.8 dBm (seed 92), so every seed meets the row, and
the worst of ten, over the 30 groups of ten, lies between 49.8 and 59.0 dBm.

The core's two-tone transient (``make iip2-check`` on the same circuits,
bench/iip2_check.sp,
tones of 8.9 mV EMF at LO + 10 and LO + 20 MHz, extracted OTA and quad) gives
47.4 dBm at tt without mismatch, and 44.6 to 48.4 dBm over ten seeds at tt
(median 47.5 dBm, doc/iip2_check.csv). The transistors therefore meet the
row at tt too, but they sit 6 to 12 dB under the model: the floor without
mismatch, which the model does not describe and which comes from the ring
and its drive (Inputs, above), fell from 53.9 to
47.4 dBm with the input resistors, which let the ring's IF nodes swing more.
The transient was run at tt only, and the floor is an open item against the
stretch row.

The same target runs the quadrature pair's core once at tt without mismatch
(bench/iip2_check_iq.sp, the pair's LO at +3.7 dBm, IQTRIM code 8). On the
circuits of commit 0b8eea9 it gives 37.1 dBm for the I channel and 35.9 dBm
for the Q channel, beside the single core's 47.4 dBm. The two rings load one
source, so each channel's fundamental is half the single core's for the same
EMF, and the product is 2.7 and 3.1 uV against 1.6 uV (doc/quadrature.rst).
The model describes one ring only, and the pair has no IIP2 row.

The input resistors
~~~~~~~~~~~~~~~~~~~

The TIA's own product came from the OTA's DC offsets. An offset drives a DC
current through the ring's low resistance, the two output drivers then carry
different currents, and their curvature turns the two IF tones into a
differential 10 MHz product that the loop hardly suppresses. The runs in
this subsection, except the group diagnostic, were made with a copy of the
two-tone part of bench/model_tia.sp run directly in ngspice with the kit's
corner libraries and fixed seeds, on the schematic OTA. That copy is not kept.
Three such runs at ss show the mechanism without mismatch:

- a DC differential current into the inputs that leaves 34 mV of output
  offset gives H2 of 3.2e-3 /V, against 4.5e-6 /V without it, and 1.4 times
  the output stage's current halves it;
- with a first trial of 100 ohm input resistors, a 1 % wider first-stage
  sink gives 4.3e-4 /V, the same with the CMFB's loop gain four times
  higher, and 1.8e-4 /V with the output drivers replaced by a linear
  transconductance;
- at ff the same sink step, on a trial OTA with 0.25 pF Miller capacitors,
  gives 1.4e-3 /V, and 1.3e-4 /V when the drivers' drains are held at a
  fixed voltage and their current copied to the outputs, so at ff the
  drivers' dependence on Vds near the edge of saturation sets it.

A resistor Rin between each IF node and the virtual ground raises the
resistance that the offsets see, and for a given gain it lowers the output
swing, since Rf falls with it. Cif and the input loop's injectors stay on the
IF nodes, so the ring still sees a low common-mode impedance. Over ten seeds
of the TIA deck (schematic OTA, H2 worst of 10, and the gain to the output
for the deck's ring current):

.. list-table::
   :header-rows: 1

   * - Rin, Rf (rppd)
     - ss
     - tt
     - ff
     - gain against the former TIA
   * - none, 2u/11u (the former TIA)
     - 2.4e-3 /V
     - 1.3e-3 /V
     - 2.6e-3 /V
     - 0 dB
   * - 10u/4u, 2u/24u
     - 6.2e-4 /V
     - 3.8e-4 /V
     - 1.7e-3 /V
     - -0.7 dB
   * - 10u/8u, 2u/16u (adopted)
     - 3.3e-4 /V
     - 1.4e-4 /V
     - 4.8e-4 /V
     - -7.5 dB

Since the input-referred product goes as H2 times the gain, the adopted
pair gains 22 dB at ff over the former TIA and 25 dB at ss. A Miller
capacitor of 0.25 pF in place of 0.40 pF helped at ss but not at ff, where
the worst corner is, so the OTA was left as drawn.

The diagnostic ``make tia-groups`` (scripts/tia_groups.py) runs the TIA deck
at ss over ten seeds with every device's mismatch, with none, and with one
device group's at a time, each from netlists under build/tia_groups with
mm_ok=0 on the other devices, and writes doc/tia_groups.csv. The kit draws
no number for a device with mm_ok=0, so the groups' draws differ from the
full run, and the groups are compared by rms. Before the input resistors
(run at commit 7034f59 with the injectors as one group) and with them (on
the circuits of commit fb16c8f):

.. list-table::
   :header-rows: 1

   * - group
     - H2 rms before
     - H2 rms now
   * - every device
     - 1.25e-3 /V
     - 2.3e-4 /V
   * - injector sinks
     - 1.17e-3 /V (with the sources)
     - 1.4e-4 /V
   * - first-stage sinks
     - 5.8e-4 /V
     - 2.7e-4 /V
   * - input pair and tail
     - 4.9e-4 /V
     - 4.9e-5 /V
   * - output drivers, loads and compensation
     - 2.3e-4 /V
     - 6.9e-5 /V
   * - CMFB and level integrator
     - 1.7e-4 /V
     - 6.6e-5 /V
   * - pull-ups
     - 1.1e-4 /V
     - 5.2e-5 /V
   * - Rf, Rin, Cf and Cif
     - 9.1e-5 /V
     - 1.8e-5 /V
   * - no mismatch
     - 4.6e-6 /V
     - 1.6e-6 /V

The first-stage sinks now lead. As far as the deterministic runs show, their
mismatch acts mostly through the input pair: the pair carries the sinks'
current difference, so it works off its symmetry point, and the differential
tone left at its gates meets its third-order curvature there. Smaller Miller
capacitors, which leave less tone at the gates, cut the sink step's product
1.8 times at ss.

The differential-to-common-mode conversion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tia_dm_to_cm misses its 2 ohm at ss, seed 6, with 4.16 ohm (28 of the 30
seeds meet it), while IIP2 there is 48.5 dBm. Three attempts, each model_iip2
over the ten seeds at ss:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - tia_dm_to_cm, worst of 10 at ss
   * - 1
     - Rin of four times the area (20u/16u)
     - 4.17 ohm
   * - 2
     - Rf without mismatch (mm_ok=0), to rule it out
     - 4.26 ohm
   * - 3
     - the input loop's sense pair fed from a midpoint of two 1u/4u rppd
       between the OTA's inputs (schematic OTA)
     - 1.33 ohm, and 0.81 ohm at ff

The input loop senses the two inputs with a pair of weak-inversion devices
whose drains are joined. A mismatch between them turns the differential
voltage left at the virtual ground into a common-mode error, which the loop
then puts on the IF nodes, and the pair's exponential law also squares that
voltage into a common-mode product. Attempt 3 removes both, and gave 51.4 and
49.9 dBm at ss and ff on the schematic OTA. It was not adopted: it needs the
drawn OTA changed and drawn again, which was not done here, and the TIA deck
gave a TIA's part about 5 dB lower at ff with it. The row stays in
signoff/pending.

Earlier designs
~~~~~~~~~~~~~~~

The first complete sign-off missed the row. The 300 seeds of model_iip2 at tt (``make seeds-iip2``
on that design) gave a median of 35.9 dBm, a tenth percentile of
28.1 dBm and a worst of 21.6 dBm, and 32 % of the seeds reach 40 dBm. The
worst of ten seeds, taken over the 30 groups of ten, lies between 21.6 and
31.3 dBm. In CI the worst of the ten seeds is 23.3, 23.8 and 24.2 dBm at tt,
ss and ff.

The model shows where the product comes from. Replacing each mismatched part
of one seed with its average (seed 4 at tt, 23.3 dBm) gives 25.6 dBm with the
four switches equal, 23.3 dBm with the balun balanced, and 37.7 dBm with the
TIA's Z made symmetric, so the TIA dominates. A differential signal current
into a TIA whose halves differ puts an IF-rate common-mode voltage on both
inputs, (Z_pp - Z_pn + Z_np - Z_nn) I / 2. That voltage moves the ring's
channel, so it modulates every switch's conductance through h_k, and the
tone's own RF current turns it into a differential product. A sweep of one
part at a time on the schematic OTA at tt gives that common-mode conversion
as 5.3 ohm for Rf 0.5 % apart and 5.1 ohm for the CMFB sense resistors 0.5 %
apart, and at most 1.3 ohm for 1 % on any other part. The seeds reach
10 to 16 ohm. The kit's rppd mismatch at 2u/11u is 0.35 % (ten seeds of a
pair), so Rf alone does not explain it.

The same seeds also show the TIA's input DC level spread from 0.19 to
0.37 V against VCM near 0.28 V, because the CMFB's loop gain is kept low for
its phase margin. A high level takes overdrive from the switches, so the
model's gain spreads from 22.0 to 26.1 dB over the ten seeds, and the low IIP2
seeds are mostly the high ones. The macro bench runs without mismatch and
does not see this spread.

Attempts, each run as model_iip2 over the ten seeds at tt on a copy of the
design (``signoff sim``; the OTA from its schematic in attempts 2 to 4, whose
own baseline gives 26.9 to 48.6 dBm):

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - worst of 10 at tt
     - what else moved
   * - as built
     - extracted OTA
     - 23.3 dBm
     -
   * - 1
     - Rf at four times the area (4u/22u), for half the mismatch
     - 23.7 dBm
     - nothing else
   * - 2
     - CMFB sense resistors and capacitors on the TIA inputs, so the loop
       holds the input level and the sense mismatch sees no differential
       voltage
     - 33.9 dBm
     - common-mode phase margin 38.2 degrees at tt, under its 50 degree row
   * - 3
     - attempt 2 with the CMFB degeneration resistor doubled
     - 29.9 dBm
     - phase margin back to 66.8 degrees, input level 0.29 to 0.43 V
   * - 4
     - sense resistors on the inputs, sense capacitors on the outputs at four
       times the area
     - 30.8 dBm
     - phase margin 77.7 degrees

Input resistors of 200 and 400 ohm from each TIA input to VCM were also tried
for a low common-mode input impedance. VCM is a resistor divider in the bias
block and moved from 0.04 to 0.52 V, and the gain fell to 3.6 dB in one
seed, so that path was dropped.

Two what-ifs on the same ten seeds bound a fix, in the model alone. With the
TIA's asymmetric part of Z cut to a tenth, the worst seed reaches 34.7 dBm
(median 48.1 dBm), because the switches and the balun then set it. With the
gates' DC level following the TIA's input level, so that every seed keeps the
typical overdrive, the gain spread closes (23.4 to 24.4 dB) but IIP2 moves by
at most 5 dB either way.

The row needs about 20 dB more at the worst seed. The analysis points at the
TIA: its differential-to-common-mode conversion at the IF and its input
level under mismatch, which both come from a CMFB with low loop gain sensing
the outputs. A common-mode loop on the inputs with enough gain at 10 MHz and
the phase margin to go with it, or a VGB that follows the ring's actual DC
level, is a redesign of the drawn OTA and the bias block, and it stays open
in signoff/pending with the figures above.

Attempts on the redesigned amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the input common-mode loop, the output level integrator and VGB raised
by about 0.14 V, model_iip2 before the TIA's own product was added gave
48.4 to 53.6 dBm at the worst of ten seeds at tt, ss and ff (schematic OTA,
``signoff sim`` design runs). The TIA's product under mismatch, measured by
the two-tone run in the TIA bench, then set the figure. Each attempt below
is model_iip2 over the ten seeds at tt:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - worst of 10 at tt
   * - 5
     - the redesigned amplifier as drawn (extracted OTA)
     - 37.0 dBm
   * - 6
     - Rf 2u/7u with Cf scaled, 3.4 dB less gain (extracted OTA)
     - 37.8 dBm
   * - 7
     - Miller capacitors 0.40 to 0.25 pF, more loop gain at 10 MHz
       (schematic OTA, whose own baseline is 39.2 dBm)
     - 39.1 dBm

On the schematic at tt, an ideal Rf (38.9 dBm), the reset switches removed
(39.2), the integrator off (39.4) and pull-ups of 16 times the area (39.4)
left the worst seed where it was, and with the input loop disconnected it
fell to 29.5 dBm. The product does not shrink with loop gain and grows as
Rf falls, so it seems to come from the input side of the OTA, but its device
is not found. The sign-off run of that design gave a worst of 30.4 dBm at
ss, seed 6. The input resistors above then met the row.
