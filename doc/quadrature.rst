Quadrature pair
===============

The quadrature pair is the macro's second top level. Two of the single
macro's rings and TIAs share one RF input, and a lumped quadrature coupler
drives the I ring's balun at 0 degrees and the Q ring's balun 90 degrees
later. A second trim bank on the coupler, set from IQTRIM[3:0], trims the
I/Q phase once. Every block of the single macro is reused as it is, drawn
where it is drawn, and the pair is judged by its own configuration,
signoff/macdor_iq.toml, at the specification's three corners.

========================  ====================================================
Part                      Contents
========================  ====================================================
quadrature                LO coupler with its termination and the IQTRIM
                          bank's coupling cap (spice/quadrature.spice)
core_iq                   the coupler, the IQTRIM bank, two baluns with their
                          TRIM banks, two lo_bias, two quads, the I TIA, the
                          Q TIA (tia_follower), bias_pair and the RF bias
                          resistors
macdor_iq                 core_iq and the single macro's sequencer
bias_pair                 the single macro's bias with a copy of the first
                          OTA's IBIAS for the second (spice/bias.spice)
tia_follower              the TIA with its OTA's injector pins at VSS
                          (spice/tia.spice)
========================  ====================================================

The pair
--------

The four TIA inputs are one DC node through the two rings and the RF pins,
about 50 ohm in common mode. Two input common-mode loops on that node would
drive their offsets into each other, so only the I TIA's loop holds it. The
Q TIA is the same amplifier with its OTA's injector pins tied to VSS. The
injector sources' current then flows to VSS as it does through the I OTA's
sinks, so the two OTAs draw alike, and no node is left to float. The Q
inputs follow the I inputs through the rings.

The bias block has one IBIAS output, which sinks 20 uA from an OTA's pMOS
diode. Two diodes on it would each take half, so bias_pair adds a pMOS copy
of the I OTA's diode, an nMOS diode and an nMOS output for the Q OTA. Both
OTAs pull their IBIAS pins to VDDA in power-down, which turns the copy off
with them. VCM and VGB are shared, so VGB now charges the returns of two
lo_bias blocks.

The LO pin takes +3.7 dBm from 50 ohm: 3 dB for the split and the
coupler's largest loss over the corners (0.65 dB at ss), so each balun
receives the 0 dBm of the single macro. The sequencer, its counts and the
reset are the single macro's.

The LO network
--------------

The LO pin feeds the I and Q baluns through a lumped coupled-inductor
quadrature coupler. LOI is the coupled port and LOQ the through port, so Q
lags I by 90 degrees. Two 0.604 nH windings coupled by K = 0.8 carry 16 um
cap_cmim cross caps at both ends, and the isolated port is terminated in
100 ohm of rppd. Each winding is an ideal inductor with the series
resistance of Q = 10 at 5.8 GHz. No input DC block is used, because the
baluns' own 5 pF caps already block the pin. The I/Q trim bank hangs on LOT
and is coupled to LOQ through a 290 fF cap_cmim, while LOT is held at VSS
through 63 kohm of rppd.

We chose the coupler over an LC phase-shift pair. The pair (19 um series
cap to the I balun, 3.096 nH with 11.28 ohm and a 17 um series cap to the Q
balun) matches better and loses less, but its I/Q phase follows the baluns'
input resistance, which moves with the corner. The
coupler sends equal reflections from the two baluns to its termination, so
its phase moves by about 1 degree over the corners where the pair moves by
10 degrees. The pair also puts 1.8 dB more drive on I than on Q at tt,
because only the Q branch carries the inductor's loss.

The table gives both networks at the middle I/Q trim code 8 and the TRIM
code of the trim code file, from ``make quadrature-choice`` (bench/quadrature_choice.sp,
topology 1 the coupler and 2 the LC pair) at tt, ss and ff without
mismatch, run on commit 0b8eea9. The
network and the baluns, lo_bias and bias are schematic, and the quad rings
and trim banks are extracted. The pin is driven with +3.6 dBm available
from 50 ohm. S11 is the worst of 5.45, 5.8 and 6.15 GHz, which for the
coupler is 5.45 GHz at every corner. Loss is the available power at the
pin against the power delivered into the two balun inputs, so it includes
the pin's mismatch.

=========  ======  ========  ==========  ==========  ===============  ============
Network    Corner  S11 (dB)  Loss (dB)   Gate (V)    Phase err (deg)  Imbal. (dB)
=========  ======  ========  ==========  ==========  ===============  ============
Coupler    tt      -14.3     0.57        0.556       -0.07            0.12
Coupler    ss      -14.2     0.65        0.530       1.04             0.53
Coupler    ff      -14.4     0.51        0.548       0.79             -0.41
LC pair    tt      -19.3     0.40        0.509       1.69             1.83
LC pair    ss      -19.5     0.34        0.494       -4.17            2.14
LC pair    ff      -18.0     0.49        0.536       6.04             0.83
=========  ======  ========  ==========  ==========  ===============  ============

Gate is the smallest peak fundamental of the four gate nodes. Phase error
is the phase of the I ring's differential gate drive less that of the Q
ring's, less 90 degrees. Imbalance is the I ring's differential gate
amplitude over the Q ring's.

With the coupler, each balun input receives between -0.33 dBm (Q at ss)
and +0.27 dBm (Q at ff). The amplitude imbalance of the coupler follows the
cap_cmim corner, which moves the coupler's electrical length by about 5 %.
The baluns' input resistance shifts it the other way, and the shunt caps
and the termination were fitted so that the two shifts partly cancel. Even
so, the imbalance at ss is 0.53 dB, just above the 0.5 dB we aimed for.

The shunt caps are unequal on purpose. LOI has no shunt cap and LOQ has
37 fF, because the trim bank adds about 165 fF on LOQ at code 8. A 13 um cap
on the isolated port and a 4.2 um cap on the pin complete the coupler.

The I/Q trim
------------

The trim bank on LOT is the balun's trim_bank. A higher IQTRIM code lowers
its capacitance, which advances Q and makes the phase error more negative.
The figures below come from development runs of bench quadrature through
``signoff sim`` at each corner with IQTRIM set to each of the 16 codes in
turn (not kept), without mismatch, with the network and balun schematic and
the quad rings and trim banks extracted. The error is monotonic in the code
at every corner.

======  ==========  ===========  ==============  ==================  ==============
Corner  Code 0 err  Code 15 err  Range (deg)     Step, min to max    Step at 8 to 9
======  ==========  ===========  ==============  ==================  ==============
tt      2.02        -3.42        5.44            0.20 to 0.63        0.36
ss      3.74        -3.19        6.92            0.26 to 0.78        0.46
ff      2.39        -1.84        4.23            0.15 to 0.50        0.28
======  ==========  ===========  ==============  ==================  ==============

We define the untrimmed error as the error at the middle code 8. It is
-0.07 degree at tt, 1.04 degrees at ss and 0.79 degree at ff, so the
smallest range (4.23 degrees at ff) is twice the worst untrimmed error
(2.08 degrees) with a little margin. The step grows with the code, because
the bank sits behind a series cap. It stays at or under 0.5 degree below
code 12 at tt and below code 10 at ss, but reaches 0.63 degree at tt and
0.78 degree at ss between codes 14 and 15.

The code is chosen by ``make iq-trim-sweep`` from the core's own conversion
bench (bench/iq_conversion.sp), which runs the pair's core with its enables
high, the LO at +3.7 dBm and RF at LO plus 10 MHz, and reads the I/Q phase
error of the gate drives over the last 58 LO periods and of the two IF
outputs over one IF period. The code of least output error at tt without
mismatch is held at every corner and seed (doc/iq_trim_sweep.csv, from the
run on commit 0b8eea9, extracted quad, trim bank and OTA).

.. image:: iq_trim_sweep.png

Code 8 gives -0.09 degree at the gate drives and 0.07 degree at the
outputs, against 0.60 and -0.50 degree at codes 7 and 9. The outputs' error
moves about 1.6 times as far as the gate drives' over the sweep (8.6 against
5.5 degrees). Each ring conducts for about half an LO period on the shared
source, so each sees the other's switches, but the cause of the larger
slope was not analysed. It matters under mismatch, where the row takes the
gate drives (see Open items). The gain imbalance stays under 0.01 dB over
all codes.

Sharing the RF input
--------------------

Both rings sit on one 100 ohm source, and each conducts for about half an
LO period, so each sees the other's switches. The RF voltage at the pins
falls, and each channel's gain from the RF pins is 15.57 dB (I) and
15.62 dB (Q) at tt against the single macro's 17.22 dB, both from their
macro benches in the CI run of commit 3b1a336 (quad, trim bank and OTA
extracted). Input-referred noise at 100 kHz, an estimate from .noise with both
rings held in one phase, is 18.3 nV/rtHz at tt and 20.0 at ff
for the noisier channel (iq_noise), against the single macro's 15.4
and 16.7 (noise), so sharing the source costs about
1.5 dB of noise at tt. A conduction angle under 50 % would
separate the rings and was not tried, because it moves VGB, which the
single macro's IIP2 depends on.

The two-tone IIP2 of the pair's core in transistors at tt without mismatch
(``make iip2-check``, bench/iip2_check_iq.sp) is 37.1 dBm for I and
35.9 dBm for Q, against 47.4 dBm for the single core in the same
deck (doc/model.rst). About 6 dB of the drop is the fundamental, which
falls by half at each channel's output for the same EMF, since the two
rings load the source. The rest is the IM2 product, 2.7 and 3.1 uV against
1.6 uV, which is within a few uV of the deck's numerical floor. The pair
has no IIP2 row, and the figures come from the working tree at commit
0b8eea9, whose pair circuits are those of the CI run.

Results
-------

The pair's sign-off (``signoff run signoff/macdor_iq.toml``) in the CI run
of commit 3b1a336, on a clean clone with two cores, with the quad, trim
bank and OTA extracted and the coupler, baluns, lo_bias and bias as
schematics:

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 22

   * - Row
     - Limit
     - tt
     - Worst
   * - iq_gain_i
     - >= 10 dB
     - 15.6
     - 15.0 (ff)
   * - iq_gain_q
     - >= 10 dB
     - 15.6
     - 15.2 (ff)
   * - iq_gain_imbalance
     - <= 0.3 dB
     - 0.0462
     - 0.221 (ff)
   * - iq_phase_outputs
     - <= 2 deg
     - 0.144
     - 1.44 (ff)
   * - image_rejection
     - >= 30 dB
     - 50.6
     - 35.0 (ff)
   * - iq_phase_gates
     - <= 2 deg
     - 0.0799
     - 1.08 (ss)
   * - iq_phase_gates_seeds
     - <= 2 deg
     - 0.586 (seed 5)
     - 1.58 (ss, seed 4)
   * - iq_isolation
     - >= 35 dB
     - 65.4 (seed 8)
     - 59.6 (ff, seed 8)
   * - iq_gate_amplitude_typical
     - >= 0.5 V
     - 0.562
     - 0.562 (tt)
   * - iq_gate_amplitude
     - >= 0.42 V
     - 0.562
     - 0.536 (ss)
   * - iq_input_level
     - >= -20 and <= 20 mV
     - 6.37 (seed 9)
     - 7.35 (ss, seed 9)
   * - iq_output_level
     - >= -20 and <= 20 mV
     - -9.36 (seed 1)
     - -13.2 (ff, seed 1)
   * - iq_phase_margin_dm
     - >= 55 deg
     - 74.3
     - 71.1 (ff)
   * - iq_phase_margin_cm
     - >= 50 deg
     - 63.2
     - 61.6 (ss)
   * - iq_gate_stress
     - <= 1.32 V
     - 1.22 (seed 1)
     - 1.27 (ss, seed 7)
   * - iq_return_loss
     - >= 10 dB
     - 14.3
     - 14.2 (ss)
   * - iq_network_loss
     - <= 1 dB
     - 0.575
     - 0.651 (ss)
   * - iq_wake
     - <= 1.0 us
     - 0.47
     - 0.47 (ss)
   * - iq_wake_valid_at_ready
     - >= 60 ns
     - 118.4
     - 115.6 (ss)
   * - iq_bias_settle
     - <= 125 ns
     - 99.6
     - 136.6 (ss), unmet
   * - iq_supply_current
     - <= 5.2 mA
     - 4.1
     - 4.1 (tt)
   * - iq_noise_stretch (stretch)
     - <= 5 nV/rtHz
     - 18.3
     - 20.0 (ff), unmet (stretch)

The planted fault iq_balun_swap feeds the I balun from LOQ and the Q balun
from LOI, so the Q gates lead. The gate drives' I/Q phase error reads near
180 degrees and the row iq_phase_gates fails at every corner.

Open items
----------

- The I/Q phase is held under mismatch at the gate drives, as planned, but
  the outputs' error moves about 1.6 times as far (see The I/Q trim). The
  core's conversion bench at ss over ten seeds (``signoff sim
  bench/iq_runs.toml iq_trim --corner ss --samples 10 -D code=8`` after
  ``make iq-trim-sweep``, commit 6e40d5f) gave 0.71 to 2.01 degrees at the
  outputs, against 0.54 to 1.57 at the gates. Seed 2 misses 2 degrees by
  0.01 degree, with 0.296 dB of gain imbalance, and image rejection stays
  at least 32.2 dB. tt and ff were not run this way. Outputs under mismatch
  at every corner would cost about 90 CPU minutes a CI run and are not a
  row.
- bias_settle of the pair is 136.6 ns at ss against the single macro's
  125 ns budget, and the IF is still valid 115.6 ns before READY. In the
  CI run's record at ss, VCM settles in 128 ns and the VDDA current in
  137 ns, against 74 and 97 ns in the single macro, since VCM now feeds two
  OTAs. Three attempts, each an edited copy of bias_pair in iq_wake at ss
  through ``signoff sim`` (not kept):

  ========================================================  =========  ===========  ============
  Attempt                                                   VCM (ns)   VDDA (ns)    bias_settle
  ========================================================  =========  ===========  ============
  a second VCM divider from a replica of vz, in parallel     117        132          131.8 ns
  the copy mirror's nMOS at a quarter of the gate area      128        137          136.9 ns
  the second divider at a quarter of the resistance         114        128          127.5 ns
  ========================================================  =========  ===========  ============

  The last moved VCM by -3.7 mV and still missed 125 ns by 2.5 ns, because
  the reference's own start-up now sets VCM, and none was adopted.
- The pair was not run at the crossings. Its HOLD output in iq_wake is
  54.7 mV at ss, near the wake measurement's 50 mV floor.
- The noise stretch row is unmet, as it is for the single macro.
