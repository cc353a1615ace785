Phase trim
==========

The trim code is chosen once, at tt without mismatch, at the largest
single-ended isolation (iso_db), which is the least LO at the ring's IF
nodes. It is held at every corner and seed by bench/trim_code.sp, which
the sweep writes.

Sizing
------

Each bit is a whole number of unit pMOS varactors (7.1u/0.5u, two fingers)
with the gate on LOM and source and drain on the bit's control node, which an
inverter on VDDA drives to a rail. Each unit has its own 0.49 pF cap_cmim
(18u x 18u at 1.50 fF/um2) from the control node to VSS as its RF ground, so
the bits stay in exact binary ratio at 5.8 GHz. The unit is 44 fF inverted
(control at VDDA) and 11 fF depleted (control at VSS), flat for 0.4 V either
way, so the LO swing on LOM does not move it.

- In series with its 0.487 pF ground the unit is 44 x 487 / 531 = 40.4 fF on
  and 11 x 487 / 498 = 10.8 fF off, a step of 29.6 fF.
- The four bits hold 1 + 2 + 4 + 8 = 15 units, 444 fF of range above a fixed
  161 fF of depleted units.
- The sweep below gives 8.03 degrees over the range, about 0.019 degree a
  fF at LOM, and the 0.6 degree limit on a step allows up to 32 fF a unit.

The trim_bank bench reads the LOM capacitance at 5.8 GHz for every code on
the extracted bank (``signoff run signoff/trim_bank.toml``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Arithmetic
     - tt
     - ss
     - ff
   * - Mean step, one unit (fF)
     - 29.6
     - 27.7
     - 27.5
     - 27.8
   * - Code 15, every unit depleted (fF)
     - 161
     - 205
     - 205
     - 206
   * - Smallest step (mean steps)
     - 1
     - 0.998
     - 0.999
     - 0.998

The extracted step is 6 % under the arithmetic, which we have not explained,
and 15 of them make 415 fF, short of the 426 fF that 8 degrees needs. Code 15
sits 44 fF over the depleted units, which is the fixed capacitance of the
drawn LOM tree. The bank is monotonic, and its smallest step is 0.998 of the
mean at worst.

Sweep
-----

``make trim-sweep`` runs the isolation bench on the extracted core at tt
with no mismatch for each of the 16 codes and writes doc/trim_sweep.csv and
doc/trim_sweep.png. The run recorded here, on the core with the input
common-mode loop, the raised VGB and the retuned gate trims (commit f0253e0),
chose code 8 again.

.. image:: trim_sweep.png

.. list-table::
   :header-rows: 1

   * - Code
     - iso_db (dB)
     - iso_dm_db (dB)
     - Balun phase error (deg)
     - V(LOM) (mV)
   * - 0
     - 61.90
     - 85.39
     - 5.07
     - 0.25
   * - 4
     - 66.33
     - 85.38
     - 2.86
     - 0.18
   * - 7
     - 69.73
     - 85.37
     - 1.24
     - 0.12
   * - 8
     - 69.99
     - 85.36
     - 0.70
     - 0.11
   * - 9
     - 69.52
     - 85.36
     - 0.16
     - 0.09
   * - 12
     - 65.91
     - 85.35
     - -1.42
     - 0.03
   * - 15
     - 62.47
     - 85.33
     - -2.97
     - -0.02

The phase falls in 15 monotonic steps of 0.51 to 0.55 degree, 8.03 degrees
in all, which meets the 8 degrees planned for the bank. The first sweep of
the drawn core gave 7.8 degrees, because the extracted LOM wiring adds about
48 fF of fixed capacitance that the schematic's 12 fF estimate did not hold.
The gate trims that were cut by 10 fF when VGB rose (doc/balun.rst) moved
the balance enough to restore the range. The single-ended peak sits one code
below the zero of the phase error, because the gate amplitudes are not equal
either. The differential figure stays near 85 dB at every code: with no
mismatch the only differential leak is the layout's own asymmetry (RFP runs
in the quad's outer columns and RFN in its inner ones), which the trim does
not reach.

Code steps
----------

The trim_step bench steps every TRIM bit from 0 to 1 at 30 ns and back at
130 ns with the LO running, and compares the balun phase over the 10 ns
before the first step with the 10 ns ending 100 ns after the return. The row
trim_return holds the difference at 0.1 degree at every corner in CI. In a
development run (``signoff sim signoff/macdor.toml trim_step``) it was 0.0016,
0.0005 and 0.0049 degree at tt, ss and ff, extracted trim bank.

Seeds
-----

``make seeds`` runs the isolation bench on the extracted core at tt with
code 8 for 300 fixed mismatch seeds, 113 CPU minutes on 8 cores. The worst
of the ten seeds that CI runs is the worst of one group of ten, and the
spread of those groups shows how far the CI figure can sit from the whole
population.

.. list-table::
   :header-rows: 1

   * - Figure
     - iso_db (dB)
   * - Median of 300 seeds
     - 70.1
   * - Worst of 300 seeds (seed 244)
     - 65.7
   * - Best of 300 seeds
     - 75.5
   * - Worst of each group of ten, median of the 30 groups
     - 67.4
   * - Worst of each group of ten, from least to greatest
     - 65.7 to 69.0
   * - Worst of seeds 1 to 10, as in CI
     - 69.0

The worst draw sits 4.4 dB under the median, less than the 7 to 11 dB that
the plan allowed. The median with mismatch (70.1 dB) is close to the figure
without it (70.4 dB), so at the chosen code the leak that the trim leaves
behind outweighs what the mismatch adds. Every seed keeps more
than 30 dB over the 35 dB row at tt. The 300 seeds of model_iip2 wait for
the model.
