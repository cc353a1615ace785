Simulation cost
===============

The sign-off run must fit CI's 120 minutes on a machine with two cores, with
the extracted core and the planted faults. The first cut took 255 CPU
minutes, so every deck was measured before it was changed, with ngspice's
rusage (time points, rejected points, iterations).

Where the time went
-------------------

- The wake and powerdown decks each held two sequencers as kit cells at
  transistor level, about 400 PSP devices a copy. They now hold one macro
  with the sequencer in Icarus through d_cosim, and take the two clock
  phases, or HOLD low and high, as two halves of one record.
- The macro deck ran its LO from time zero. Its LO and RF now start 155 ns
  before READY, which is as late as the specification's radar allows.
- With the LO running, reltol 1e-4 held the step near 1.9 ps by truncation
  error, with 30 % of the points rejected. A fixed maximum step costs as
  much in the LO-free wake-up as under the LO, because ngspice applies it to
  the whole run.
- The supply deck holds the sequencer's kit cells, and each of its points
  costs about 14 ms against 1.6 ms for the core alone. Its LO now runs for
  60 ns and no step ceiling is set.
- Magic extracts one device a finger, 716 for the three drawn blocks. The
  benches take the extraction with parallel fingers merged, 67 devices.

Step control of the macro deck
------------------------------

The macro deck runs at reltol 1e-3 with a 4 ps ceiling over a record that
starts 155 ns before READY. Each choice was checked once at tt, on the
schematic core with 13 bias clocks, against a run at a tenth of the
tolerance:

.. list-table::
   :header-rows: 1

   * - Deck setting
     - gain_db at tt
     - CPU minutes
   * - reltol 1e-4, no ceiling (reference)
     - 24.318
     - 7.8
   * - reltol 1e-3, no ceiling
     - 24.168 (0.150 dB off, refused)
     - 2.9
   * - reltol 1e-3, 4 ps ceiling
     - 24.236 (0.082 dB off)
     - 4.3

The chosen setting was checked again on the extracted core with nine bias
clocks: the sign-off run gave 23.650 dB at tt, and the same deck at reltol
1e-4 gave 23.744 dB, 0.094 dB apart, in 10.1 CPU minutes against 4.9. The
margin to the 0.1 dB rule is small, so a change of the macro's circuit or
record window wants this check again.

It was made again after the TIA gained its input resistors, on the circuits
of commit 8fdf3e9 at tt: the CI run's macro bench gave 17.221 dB, and the
same deck at reltol 1e-4 (``signoff sim`` on a copy of bench/macro.sp, not
kept) gave 17.241 dB, 0.020 dB apart, in 12.0 CPU minutes.

The model's own core transient (bench/model_core.sp) takes the macro's
settings. At tt it gave 23.647 dB, and the same deck at reltol 1e-4 gave
23.652 dB, in 52 against 56 CPU seconds, since the 4 ps ceiling sets the step
in both.

The supply deck runs at reltol 1e-3 too. At tt it gave 1.7027 mA, and the same
deck at reltol 1e-4 gave 1.7030 mA. That check was made with the Yosys netlist
of the sequencer, before the routed netlist replaced it.

Budget
------

The README gives each bench's CPU time at its slowest corner from one CI run
on a clean clone, pinned to two cores. The run of the first drawn core, with
the model benches, the sequencer's stock flow and four planted faults, took
27.0 minutes of wall time and 48.4 CPU minutes in all, against the first
cut's 255 CPU minutes and the budget's 175. The run of commit 8fdf3e9, with
the input common-mode loop and the TIA's input resistors, took 37.9 minutes
and 67.9 CPU minutes. The macro bench is the largest at 5.67 minutes a run,
where the first cut took about 44 a corner. With the quadrature pair, the run
of commit 3b1a336 took 54.9 minutes and 100.4 CPU minutes on two cores. The
pair's benches took 33.3 CPU minutes, against the plan's 48, and its largest
run was iq_macro at ss with 6.07 minutes, against its cap of 10.

Step control of the pair's decks
--------------------------------

The pair's LO-rate decks were checked at tt, IQTRIM code 8, with the quad,
trim bank and OTA extracted, each through ``signoff sim`` on a copy of the
deck with the one setting changed (the copies are not kept).

- iq_lo runs trapezoidal steps under a 4 ps ceiling over 15 ns. Against gear
  steps under 2 ps over 30 ns, the smallest gate amplitude was 0.5616 against
  0.5620 V, the gate drives' I/Q phase -0.080 against -0.085 degree and the
  isolation 68.80 against 68.79 dB. Gear under 4 ps took 2 % off the gate
  amplitudes.
- iq_conversion, the deck of make iq-trim-sweep, runs trapezoidal steps under
  4 ps over 160 ns. Against gear under 2 ps, the gate drives' I/Q phase was
  -0.086 against -0.090 degree and the outputs' 0.070 against 0.064 degree.
  Gear under 4 ps read -0.28 and -0.24 degree, and trapezoidal steps with no
  ceiling and trtol 1 read -0.23 and -0.15 degree with steps near 7 ps.
- iq_macro ran first as the single macro's deck does, gear at reltol 1e-3
  under a 4 ps ceiling. Its gains agreed with a run at reltol 1e-4 within
  0.01 dB (15.542 and 15.582 against 15.536 and 15.587 dB), but its I/Q
  phase read -0.40 against -0.05 degree, and at tt it took 11.6 CPU minutes
  on the loaded 8-core machine, over its 10-minute cap. Trapezoidal steps
  under the 4 ps ceiling ran past 10 CPU minutes at ss, because the ceiling
  also holds the 290 ns before the LO starts. The deck now runs trapezoidal
  steps at reltol 1e-3 with trtol 0.4 and no ceiling, which keeps the
  LO-rate steps near 4 ps and lets the wake-up take long steps. At tt it
  gave 15.570 and 15.616 dB and -0.14 degree, within 0.04 dB and 0.10
  degree of the reltol 1e-4 run, in 7.1 CPU minutes (7.4 at ss). On the
  conversion bench the same setting read the outputs' I/Q phase 0.13 degree
  from gear under 2 ps, so the pair's output phase rows carry about 0.1
  degree of step error.
