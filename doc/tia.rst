IF amplifier
============

The quad's IF current goes into a fully differential transimpedance stage.
The OTA is a two-stage Miller amplifier with a pMOS input pair in weak
inversion, whose wells sit on their common source, and an nMOS second stage.
Resistive CMFB senses the outputs through two 25 kohm rppd resistors and
compares their midpoint with a reference in its own split-tail error
amplifier, which sets the first-stage sinks. A slow integrator moves that
reference until the outputs sit at VCM. An input common-mode loop holds the
IF nodes at VCM with a low common-mode impedance, which keeps the ring's
channels from following the signal (doc/model.rst, IIP2). Each IF node
reaches the OTA's virtual ground through a 215 ohm rppd input resistor, rppd
resistors Rf and cap_cmim capacitors Cf close the loop from the outputs to the
virtual ground, each IF node has 3 pF of Cif to VSS, and transmission gates
short Cf and the outputs while if_rst_n is low. Every current is a ratio of the bias block's 10 uA unit (at
tt), mirrored by pMOS of L = 0.4 um from a two-unit diode.

The OTA has separate pins for the CMFB's sense resistors (SENSEP, SENSEN) and
for the input loop's injectors (INJP, INJN). The TIA joins the sense pins to
the outputs and the injector pins to the IF nodes, ahead of the input
resistors, while the input loop's sense pair sits on the OTA's inputs at the
virtual ground. The loop bench breaks each loop there.

Sizing
------

Values of the kit's devices below are operating points of a single device
or resistor at each corner, from the kit's models in ngspice. Rs/2 is the
50 ohm half of the RF source.

**Input and feedback resistors.** In HOLD, the ring passes the RF source
straight to the TIA, and the gain from the source voltage to the differential
output is Rf / (Rs/2 + Ron + Rin), where Rin is the input resistor. When the
ring switches, the fundamental of the commutation scales this by about 2/pi.
Rf is rppd 2u/16u (2103, 2290 and 1915 ohm at tt, ss and ff) and Rin rppd
10u/8u (215, 234 and 196 ohm):

- HOLD at tt: 2103 / (50 + 33.7 + 215) = 7.04, which is 17.0 dB.
- HOLD at ss: 2290 / (50 + 68.2 + 234) = 6.50, which is 16.3 dB.
- The wake bench refuses a final output under 50 mV for its 10 mV input, so
  HOLD needs at least 14 dB. It gives 15.9 dB at ss, and the wake bench's
  final output is 62 mV there (extracted OTA and quad, CI run of 8fdf3e9).

Rin is there for the TIA's own second-order product (doc/model.rst, The
input resistors). It costs about 10 dB of conversion gain against the
amplifier without it (27.9 dB at tt in the CI run of 7034f59, 17.2 dB in the
CI run of 8fdf3e9, both on the extracted OTA and quad), and the gain row keeps
6.6 dB of margin at ff.

**Bandwidth.** Cf is cap_cmim 8.3u x 8.3u, so Rf Cf stays near the former
0.23 ns. The noise gain is 1 + Rf / (Rs/2 + Ron + Rin), 8.0 at tt and 7.5 at
ss, against 18.4 and 14.4 before the input resistors, so the loaded GBW of
0.71 GHz at ss closes the loop near 100 MHz. Above a few hundred MHz Rin
isolates Cif from the virtual ground, so the feedback factor rises there
rather than falling.

**Input pair.** The tail is 40 units, 400 uA at tt. At 200 uA a side the
400u/0.5u pair has gm = 3.69 mS, a gm/ID of 18.5, with Vsg 0.41 V. The Miller
capacitor is cap_cmim 16.3u x 16.3u, 0.40 pF at 1.50 fF/um2. Unloaded, the
GBW would be 3.69 mS / (2 pi x 0.40 pF) = 1.47 GHz. The loop bench measures
0.90 GHz loaded at tt, 0.61 of that, and we have not broken down the loss by
hand.

**VCM window at ss.** The TIA holds its inputs and outputs at VCM. At ss
(1.08 V, -40 C) the two limits are:

- Upper: the pair needs VCM at most VDDA - Vsg - Vdsat(tail) = 1.08 - 0.49
  - 0.175 = 0.415 V. The 0.49 V is the pair's Vsg at 200 uA at ss, an upper
  bound for the 122 uA it carries there.
- Lower: the second stage needs its output, VCM less the 0.1 V swing, at
  least its Vdsat (0.103 V cold) plus 30 mV, so VCM at least 0.233 V.

VCM is held at 0.28 V, inside the window. The lower edge binds at ff, where
the driver's Vdsat is 0.149 V hot: 0.279 V is needed, and the output common
mode there is 0.283 V, which leaves 34 mV. The loop bench now finds the input
loop's reference pair closer to triode than the drivers at ff (20.3 mV), which
is an open item.

**Supply current.** The OTA holds 40 (tail) + 2 x 2 (pull-ups) + 2 x 50
(loads) + 2 x 4 (CMFB tails) + 2 (diode) + 11 (input loop's amplifier) +
2 x 9 (injector sources) + 0.7 (injector feed) = 184 units of the bias
current, 1.90 mA at 10.34 uA. The level integrator's 0.3 uA is negligible.
With the bias block's 8 units the loop bench's circuit holds 192 units,
1.98 mA at tt. The input loop adds 0.30 mA of that, inside its 0.35 mA
budget.

**Input common-mode loop.** The ring's IIP2 needs the IF nodes' common-mode
impedance at 10 and 20 MHz at most 230 ohm (a tenth of the plain TIA's
2.3 kohm) and their DC level within 20 mV of VCM. A pMOS error amplifier
compares the mean of INP and INN (two 40u/0.25u devices) with VCM (two more),
on a 110 uA tail, and its nMOS mirror load turns the difference into a
current into icm_x. There a 1.2u/0.13u diode, fed with 7.2 uA, sets the gate
of two 15u/0.13u injectors at a 12.5:1 ratio, which sink 90 uA from each
input against 90 uA pMOS sources. The feed is the diode's share of the
injector current, so the amplifier balances with no systematic offset.

- Cif (3 pF a side) is the loop's dominant pole, and the common-mode
  impedance is about 1 / (gm_eff/2 + j w Cif) a side, where gm_eff is the
  amplifier's transconductance times its gain into icm_x times the 12.5
  ratio.
- icm_x is the second pole, at the diode's gm over the injectors' gate
  capacitance and the reference pair's drains. With L = 0.2 um injectors at a
  16.7:1 ratio it sat near 65 MHz and left 35 degrees of margin with VCM held
  stiff. Short injectors, the lower ratio and 1 pF more Cif a side put the
  loop's crossing near 100 MHz at ss with 60 degrees of margin after
  extraction.
- The loop depends on VCM's own impedance, because the reference pair and
  the RF pins' bias resistors load it: with VCM held by 1 pF the schematic
  margin at ss is 55 degrees against 63 with the bias block alone.
- While if_rst_n is low the TIA's switches join its inputs and outputs, which
  the output CMFB already holds. Series nMOS switches then cut the injectors
  from INJP and INJN, and the injectors keep their current, so the supply
  current does not step at the release.

**Output level integrator.** The CMFB's error amplifier is degenerated for
its phase margin, so it has little DC gain, and its outputs sat up to 53 mV
from VCM over 16 seeds at tt once the input loop held the inputs. A 5T
amplifier on 0.33 uA compares the sense node with VCM and integrates on
0.2 pF into the reference gate of the CMFB's error amplifier (cmfb_ref). Its
crossing near 4 MHz sits a decade under the CMFB loop's. While if_rst_n is
low, cmfb_ref is held at VCM and the integrator's tail is off, so it starts
from VCM and never drives current into the VCM divider.

**Noise.** Before the input resistors, the noise bench's summary at 100 kHz
(tt, extracted OTA) gave 14.2 nV/rtHz, 201 nV2/Hz in all, 89 % of the OTA's
part flicker. With them it gives 15.4 nV/rtHz, and the input and feedback
resistors hold 3.7 % of the output noise power (CI run of commit
8fdf3e9). The shares before the input resistors were:

.. list-table::
   :header-rows: 1

   * - Group
     - Share (%)
     - Input-referred (nV/rtHz)
     - Budget for 5 nV/rtHz (nV/rtHz)
   * - Input pair
     - 37.7
     - 8.7
     - 2.8
   * - First-stage sinks
     - 38.6
     - 8.8
     - 2.8
   * - CMFB and pull-ups
     - 11.1
     - 4.7
     - 2.1
   * - Input common-mode loop
     - 11.8
     - 4.9
     - 1.6
   * - Ring, Rf, output stage
     - 0.8
     - 1.2
     - 1.2

The budget gives the input loop a tenth of 25 nV2/Hz and splits the rest by
today's shares. Every OTA group must fall by 8 to 10 times in power, so by
the same factor in gate area at fixed current, since flicker dominates. On
the schematic we sized the first stage toward it: an 800u/1.5u input pair
(2400 um2 of gate against 400), sinks and CMFB diode three times longer at
the same W/L, and 14 kohm of rppd in each pull-up's source. That reached
8.5 nV/rtHz at tt at the same current, but the sinks' gate area slowed the
CMFB gate node until the output common-mode loop had no phase margin left.
Sinks only twice as long gave 9.2 nV/rtHz at a 31 degree margin. Neither
meets the 50 degree row, so neither was adopted, and the stretch row stays
open. A CMFB that drives the sinks from a lower impedance, or sinks
degenerated with rppd in place of a longer channel, would be the next step.

Results
-------

Figures from ``signoff run signoff/macdor.toml`` in the CI run of commit 8fdf3e9 (bench
loop, and bench macro for the gain), on the extracted OTA and quad with the
other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Arithmetic
     - tt
     - ss
     - ff
   * - HOLD gain from the source (dB)
     - 17.0, 16.3
     - 16.49
     - 15.88
     - 16.38
   * - Conversion gain from the RF pins (dB, the gain row)
     -
     - 17.22
     - 17.60
     - 16.65
   * - Loaded GBW (MHz)
     -
     - 895
     - 707
     - 1082
   * - Closed-loop bandwidth (MHz)
     - at least 40
     - 139.8
     - 111.7
     - 188.4
   * - DC gain with its feedback load (dB)
     - at least 50
     - 49.9
     - 52.5
     - 47.8
   * - Phase margin: differential, output and input common mode (deg)
     - at least 55, 50 and 50
     - 74.2, 63.1, 56.6
     - 74.0, 61.4, 53.2
     - 71.3, 63.2, 59.8
   * - Supply current of the OTA and bias (mA)
     -
     - 2.03
     - 1.17
     - 3.21
   * - Triode margin with 0.1 V swing (mV)
     - at least 30
     - 48.9
     - 84.1
     - 20.3

The HOLD gain is 0.5 dB under the arithmetic at tt and 0.4 dB at ss, which
the OTA's finite loop gain (50 dB over a noise gain of 8) nearly accounts
for. The ring model (doc/model.rst), which takes the measured gate waveforms
and the TIA's impedances at every LO harmonic, agrees with the transistors'
conversion gain within 0.07 dB at every corner. The OTA's 1.9 mA target is
missed at ff (3.21 mA with the bias and the input loop), because the bias
current moves from 6.1 to 16.2 uA over the corners.

Under mismatch
--------------

The rows above run without mismatch. Under mismatch the OTA's DC offsets
drive current through the ring, and the output drivers' curvature turns that
into the TIA's own second-order product. The input resistors cut it about
tenfold (doc/model.rst, The input resistors), and over ten seeds at each
corner the model's TIA part is at least 47.3 dBm. The input level stays
within 5 mV and the output common mode within 11 mV of VCM.
