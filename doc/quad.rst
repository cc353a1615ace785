Switching quad
==============

The quad is a passive double-balanced ring of four sg13_lv_nmos switches. The
RF pins drive the sources, the drains carry the IF current into the TIA's
virtual ground, and LOP and LON from the balun drive the gates. No DC current
flows through the switches, so the ring adds no flicker noise of its own and
its on-resistance is set only by the gate drive. Each switch is 36 um wide in
18 fingers of 2 um at the minimum length of 0.13 um, so that the gate
resistance stays low. The drains take the smaller diffusion because the TIA
input sees them.

Sizing
------

The specification's target is Ron at most 35 ohm at tt with the gate at VDDA
and the source at VCM, so Vgs is 1.2 - 0.28 = 0.92 V. We fitted the triode
law 1/Ron = k' (W/L) (Vgs - Vt) to two operating points of one 36u/0.13u
switch with its source at 0.28 V and 1 mV across it, taken from the kit's
models at tt:

- Vgs = 0.92 V gives 33.66 ohm and Vgs = 0.72 V gives 74.32 ohm.
- The slope is (1/33.66 - 1/74.32) / 0.2 V = 81.2 mS/V, which is
  k' = 81.2 mS/V / 277 = 293 uA/V2 for W/L = 36/0.13.
- The fitted threshold is 0.92 - (1/33.66) / 0.0812 = 0.554 V. It holds the
  body effect at 0.28 V and the mobility loss at this gate drive, so it sits
  well above the device's own threshold.
- For 35 ohm, W = 0.13 um / (293 uA/V2 x 35 ohm x 0.366 V) = 34.6 um. We
  rounded up to 18 fingers of 2 um, 36 um, which gives 33.7 ohm.

The corner that binds is tt, where the row is set. At ss (1.08 V, -40 C) the
same test gives 68.2 ohm, because the gate drive falls by 0.12 V while the
threshold rises. In operation the gate swings about VGB rather than sitting at
VDDA. The peak gate drive above VCM is VGB - VCM plus the gate amplitude:

- tt: 0.461 V + 0.539 V = 1.00 V, against 0.92 V in the Ron test.
- ss: 0.565 V + 0.532 V = 1.10 V, against 0.80 V.
- ff: 0.364 V + 0.533 V = 0.90 V, against 1.04 V.

VGB and VCM are the startup bench's (bias note) and the gate amplitudes the
smaller of the balun bench's two (balun note). Only at ff does the ring
switch with less drive than the test, and there the device is strongest.

The gate load is the other target, at most 200 fF on each side with two
gates. The bench drives the LOP net of a second quad at VGB with RF and IF
nodes at VCM and reads the admittance at 5.8 GHz.

Results
-------

Ron comes from the quad bench, on the extracted quad with fingers merged
(``signoff run signoff/quad.toml`` for tt, ``signoff sim signoff/macdor.toml
quad`` for every corner). Magic extracts capacitance only, so Ron equals the
schematic's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Ron, gate at VDDA, source at VCM (ohm)
     - 33.7
     - 68.2
     - 25.9
   * - Gate load, LOP net with two gates (fF)
     - 83.6
     - 76.8
     - 93.7
   * - Gate load conductance (uS)
     - 5.3
     - 4.0
     - 7.5

The gate load is under half of its 200 fF target at every corner. The
isolation that the ring's symmetry gives is in the datasheet and in the trim
note, because it depends on the balun's balance as much as on the quad.
