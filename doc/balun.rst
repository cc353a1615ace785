LO balun
========

The balun is a lumped Marchand. A 5 pF DC block feeds the primary, which is
two windings in series (1.132 nH and 0.621 nH) ending in an open cap_cmim.
Each primary winding is coupled by K = 0.444 to a 6.446 nH secondary, wound
against it, and the two secondaries drive LOP and LON from their returns GBP
and GBN, where lo_bias supplies VGB. A 1.38 kohm rppd across each secondary,
from gate to return, sets the loaded Q and carries no DC current. The mid
node LOM between the primary windings is held at VSS through 63 kohm and
carries the trim bank. Unequal fixed capacitors on the gates (86 fF on LOP,
64 fF on LON) put the balance near the middle of the trim range. They were
96 and 74 fF until VGB rose by about 0.14 V for IIP2, which added gate
capacitance to the load and took S11 at 6.15 GHz to -9.1 dB at ss.

The kit has no inductor model, so each winding is an ideal inductor with the
series resistance that gives Q = 10 at 5.8 GHz.

Sizing
------

Device figures below are operating points of one resistor or capacitor from
the kit's models at each corner. cap_cmim is 1.50 fF/um2 by area.

**Winding loss.** The series resistance is omega L / 10 at 5.8 GHz:

- primary, 1.132 nH: 41.25 ohm of reactance, 4.125 ohm;
- primary, 0.621 nH: 22.63 ohm, 2.263 ohm;
- each secondary, 6.446 nH: 234.9 ohm, 23.49 ohm.

**DC block.** cap_cmim 57.5u x 57.5u is 4.97 pF, 5.5 ohm at 5.8 GHz, which
the match absorbs.

**Loaded Q.** Each secondary's loss is (1 + Q^2) x 23.49 = 2372 ohm in
parallel, and the gate resistor (rppd 1u/5.08u) is 1375 ohm at tt, 1496 ohm
at ss and 1254 ohm at ff. Together they give 871, 918 and 820 ohm, a Q of
3.7, 3.9 and 3.5 against the winding's 234.9 ohm. With the source matched,
the loaded Q seen by the source is half of that, about 1.9 at tt.

**Match.** A single matched resonator keeps S11 under -10 dB while QL x
2 df/f0 stays under 1/3. The band of 5.45 to 6.15 GHz is 2 df/f0 = 0.12, so a
single resonator would need QL under 2.8, and QL = 1.9 leaves a band of
+-9 % about the centre. The cap_cmim corners move each capacitor by 10 %,
which would move a resonance tuned by cap_cmim alone by 5 %, and the
6.15 GHz edge would then sit about 11 % from the centre, outside that bound.
The bench keeps S11 under -11.6 dB at both edges at every corner, better than
the single-resonator bound. Part of the tuning capacitance is the quad's MOS
gates, which do not follow the cap_cmim corners, and the coupled primary and
secondary widen the band, but we have not worked the coupled network out by
hand.

**Gate drive.** 0 dBm available is 1 mW. If all of it reached the two
secondaries' 871 ohm, each gate would swing sqrt(1 mW x 871 ohm) = 0.93 V
peak at tt. The bench reads 0.545 V, so the secondaries' loads take
(0.545/0.93)^2 = 34 % of the available power while S11 is -17.7 dB at
5.8 GHz. The rest goes into the primary windings, the DC block and the trim
bank's varactors, which we have not split by hand. The target is 0.5 V peak
at tt and 0.42 V at ss and ff, with the quad as load.

**Trim node.** The varactors leak only gate current, so 63 kohm (rppd
0.5u/124u) keeps LOM within a millivolt of VSS.

Results
-------

From the balun bench at each corner (``signoff sim`` of bench balun at tt, ss
and ff), with the trim code at 8, the trim bank and quad extracted and the
balun and lo_bias as schematics. VGB is a 0.73 V source, RF and IF nodes of
the quad sit at VCM through the source and TIA input resistances, each IF
node has 2 pF, and each gate net carries the core's 8 fF wire load.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
   * - S11 at 5.45, 5.8 and 6.15 GHz (dB)
     - under -10
     - -20.3, -17.7, -12.1
     - -21.7, -18.8, -11.7
     - -18.4, -15.5, -11.6
   * - Gate amplitude, LOP and LON (V peak)
     - 0.5 at tt, 0.42 at ss and ff
     - 0.550, 0.539
     - 0.532, 0.539
     - 0.566, 0.533
   * - Phase error from 180 degrees at code 8 (deg)
     -
     - 0.60
     - 0.46
     - 0.96
   * - Amplitude error at code 8 (dB)
     -
     - 0.17
     - -0.11
     - 0.52
   * - LOM (mV)
     - within 1
     - 0.13
     - 0.02
     - 0.66

The isolation bench, with the whole core as load and VGB from the bias
block, reads 0.58 degree of phase error at code 8 at tt (trim note), close to
the balun bench's 0.60 degree. Without the 8 fF wire load the balun bench
read 5 % more swing and -0.03 degree, so the gate nets' wiring matters at
this level (doc/failures.rst).

The upper band edge binds the match at every corner, and ff has the least
margin (1.6 dB). The gate amplitude clears its target by 0.04 V at tt and
0.11 V at ss and ff.
