Gate bias
=========

lo_bias feeds VGB to the balun's two secondary returns, GBP and GBN, and
through the windings to the quad's gates. Each return is an rppd resistor
from a feed node and a cap_cmim to VSS, which is the RF ground of its
secondary. In HOLD, once bias_en is high, the feed switches open and the far
ends of the two return resistors go to the rails (GBP to VDDA, GBN to VSS),
so one switch pair of the quad is held on. No DC path then runs from a rail
through a return resistor into VGB. The HOLD logic is a minimum NAND of HOLD
and bias_en on VDDA with an inverter, and in power-down every gate input sits
at a rail, so the logic leaks only.

Sizing
------

Device figures below are operating points of one resistor or capacitor from
the kit's models at each corner.

**Return capacitor.** cap_cmim 52u x 52u is 4.06 pF at tt (1.50 fF/um2),
which is 1 / (2 pi x 5.8 GHz x 4.06 pF) = 6.8 ohm at the LO, against the
235 ohm reactance of a secondary winding.

**Time constant.** The return resistor is rppd 1u/11u. The row holds the time
to 63 % of a VGB step at 20 ns, and the corner that binds is ss, where the
wcs passives raise both R and C and the feed switch is weakest:

.. list-table::
   :header-rows: 1

   * - Corner
     - R (ohm)
     - C (pF)
     - R C (ns)
     - Bench, GBP (ns)
     - Difference as series resistance (ohm)
   * - tt
     - 2896
     - 4.06
     - 11.8
     - 13.6
     - 448
   * - ss
     - 3153
     - 4.47
     - 14.1
     - 17.7
     - 798
   * - ff
     - 2638
     - 3.66
     - 9.7
     - 10.8
     - 308

The difference is what the feed switch (24u/0.13u pMOS beside a 4u/0.13u
nMOS, with VGB at 0.65 to 0.84 V) and the balun's gate-side capacitance add.
The pMOS carries the pass gate because VGB sits too high for the nMOS at ss,
and it is wide because its resistance adds to the return's. We did not
separate the switch from the gate capacitance by hand.

**HOLD cost.** The HOLD switches act on the far ends of the return
resistors, so in HOLD the only new current is the charge of the returns,
and at DC nothing flows from a rail into VGB. The HOLD logic's gates sit at
rails, so the cost is leakage.

Results
-------

From the CI sign-off run (``signoff run signoff/macdor.toml``, bench
lobias). The bench holds lo_bias with the bias block, the balun, the trim
bank and the quad as load, with the trim bank and quad extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row limit
     - tt
     - ss
     - ff
   * - Gate return time, GBP (ns)
     - 20
     - 13.59
     - 17.66
     - 10.78
   * - Gate return time, GBN (ns)
     - 20
     - 13.52
     - 17.57
     - 10.72
   * - VDDA current that HOLD adds (uA)
     - 10
     - 0.001
     - 0.00004
     - 0.054
   * - VGB shift in HOLD (mV)
     - 10
     - 0.002
     - 0.0002
     - 0.105
   * - Power-down current, HOLD low and high (uA)
     -
     - 0.0045, 0.0045
     - 0.0004, 0.0004
     - 0.114, 0.114

The two returns agree within 0.1 ns, and the power-down current does not
depend on HOLD.
