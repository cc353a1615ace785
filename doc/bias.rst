Bias
====

The bias block is a constant-gm beta multiplier with an rppd source resistor
Rs, a start-up leg and power-down switches. It gives the OTA its reference
current (IBIAS, two units), and it makes VCM and VGB. VCM is a resistor ratio
of vz, the gate of an nMOS diode placed where the fall of the threshold with
temperature cancels the rise of the constant-gm overdrive. VGB is VCM plus
the Vgs of a dense replica of a quad switch, so VGB - VCM tracks the switch
threshold plus a fixed overdrive. bias_en arrives at VDDD levels and is rebuilt on VDDA by
two minimum inverters.

Sizing
------

Device figures below are operating points of one device or resistor from the
kit's models at each corner.

**Reference current.** The nMOS side is one 1u/1u unit against K = 4 units
in parallel over Rs, with equal pMOS mirrors. In strong inversion the branch
current is

    I = 2 (1 - 1/sqrt(K))^2 / (k' (W/L) Rs^2) = 1 / (2 k' Rs^2)  for K = 4,

and the unit's gm is 1/Rs. We took k' and Vt of the 1u/1u unit from its Vgs
as a diode at 10 and 20 uA, and Rs is rppd 1u/48u:

.. list-table::
   :header-rows: 1

   * - Corner
     - Vgs at 10 and 20 uA (V)
     - Vt (V)
     - k' (uA/V2)
     - Rs (kohm)
     - I by arithmetic (uA)
     - I from the startup bench (uA)
   * - tt
     - 0.501, 0.604
     - 0.251
     - 321
     - 12.40
     - 10.13
     - 10.34
   * - ss
     - 0.555, 0.643
     - 0.344
     - 448
     - 13.51
     - 6.11
     - 6.09
   * - ff
     - 0.449, 0.569
     - 0.160
     - 240
     - 11.29
     - 16.38
     - 16.18

Vt solves Vgs20 - Vt = sqrt(2) (Vgs10 - Vt), and k' = 2 x 10 uA / (Vgs10 -
Vt)^2. The arithmetic agrees with the bench within 2 % at every corner. The
current spreads by 2.7 times from ss to ff because the mobility falls with
temperature and the wcs and bcs corners move Rs by 9 %. The OTA's current
follows it, which is why the OTA misses its 1.9 mA target at ff.

**Current budget.** The block holds 8 units from VDDA: the two branches of
the core, two for vz and four for VGB. That is 81 uA at tt, under the
0.15 mA budget, and the startup bench reads 101 uA with the two units that
stand in for the OTA's diode. IBIAS is two unit copies of the nMOS diode,
20 uA at tt. With one unit the OTA's pMOS diode settled its gate line, which
the input common-mode loop had loaded by about a fifth more, too slowly for
the wake-up budget (doc/failures.rst).

**VCM.** vz sits near 0.36 V, and VCM is the ratio of rppd 0.5u/106u to the
sum with rppd 0.5u/28u, 106/134 = 0.79 of it by length, 0.285 V. The
target is 0.25 to 0.32 V at every corner, inside the OTA's window (IF
amplifier note).

**VGB.** The replica carries four units. At 20u/0.13u it put VGB - VCM at
0.461, 0.565 and 0.364 V at tt, ss and ff, about one switch threshold, so
each switch conducted for about half an LO period. IIP2 needs more overdrive
(doc/model.rst), so the replica is now a single 2.5u/0.13u device, and its
higher current density puts VGB - VCM at 0.603, 0.672 and 0.533 V (an
operating point of the bias block alone). The switches' peak gate-to-channel
voltage, VGB plus the gate swing less VCM, must stay within 1.32 V at every
corner, and the balun bench prints it. The replica's current also sets how
fast VGB charges the lo_bias returns after bias_en.

**Start-up.** With bias_en high, the 0.5u/10u pMOS lifts the kick node (the
netlist estimates 1 uA), and the 1u/0.5u nMOS on kick pulls pg down, which starts current
in both branches. Once ng rises past the unit's threshold (0.25 V at tt),
the 2u/0.5u nMOS on kick pulls it back down and the leg stops. The zero-current
state needs pg at VDDA and ng at VSS, and in that state the kick node is high,
so the leg always acts. The binding corner is ss, where every gate must
travel furthest with the least current. The mirrors have L = 1 um, because
at 2 um their gate area held the loop's settling near 40 ns a time constant
and the bias took 225 ns to 1 % at ss. We did not compute the start-up time
by hand.

**Power-down.** bias_en low opens pg to VDDA and shorts ng, kick, VCM and VGB
to VSS through near-minimum switches, so only junction and subthreshold
leakage remains. The VGB switch is 2 um wide to empty the lo_bias returns.

Results
-------

From the CI sign-off run (``signoff run signoff/macdor.toml``). The startup
bench holds the bias block alone with its real loads and is a schematic. The
wake bench holds the whole macro with the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss
     - ff
   * - Reference within 2 % after enable, us (startup)
     - 0.039
     - 0.049
     - 0.026
   * - Reference current, uA (startup)
     - 10.34
     - 6.09
     - 16.18
   * - VCM, V (startup)
     - 0.274
     - 0.277
     - 0.286
   * - VGB, V (startup)
     - 0.735
     - 0.842
     - 0.650
   * - VDDA current, uA (startup)
     - 91.4
     - 55.1
     - 141.6
   * - Power-down current of the bias, nA (startup)
     - 1.9
     - 0.02
     - 82.9
   * - bias_en to VCM, VGB and the VDDA current within 1 %, ns (wake)
     - 100
     - 128
     - 84

The start-up row is 0.3 us, and the wake-up budget holds the macro's own
settling at 140 ns. VCM stays inside its 0.25 to 0.32 V target at every
corner.
