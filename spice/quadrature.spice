.subckt quadrature LO LOI LOQ LOT VSS

* COUPLED INDUCTORS
* The coupled port LOI leads the through port LOQ by 90 degrees.
* The kit has no inductor model, so each winding is an ideal L with the series R of Q = 10 at 5.8 GHz.
* No input DC block is needed, since the balun's own 5 pF blocks LOQ and LO reaches VSS only through caps.
l1 LO a1 0.604n
r1 a1 LOQ 2.201
l2 LOI a2 0.604n
r2 a2 iso 2.201
* Stacked windings. A lower K gives a larger I/Q balance shift at the cap corners.
k1 l1 l2 0.8

* CROSS CAPACITORS
xcm1 LO iso cap_cmim w=16u l=16u
xcm2 LOQ LOI cap_cmim w=16u l=16u

* SHUNT CAPACITORS
* Unequal on purpose. LOI takes no cap and LOQ only 37 fF, because the trim bank behind xcs adds
* about 165 fF on LOQ at the middle code. The isolated port's larger cap sets the balance shift of
* the cap corners against the opposite shift from the baluns' input resistance.
xcg1 LO VSS cap_cmim w=4.2u l=4.2u
xcg2 LOQ VSS cap_cmim w=4.9u l=4.9u
xcg4 iso VSS cap_cmim w=13u l=13u

* ISOLATED PORT
* 100 ohm, not 50, fitted with the shunt caps for the smallest balance shift over the corners
xrt iso VSS VSS rppd w=5u l=1.66u b=0

* I/Q TRIM COUPLING
* 290 fF in series with the bank gives 0.2 to 0.6 degree a code step
xcs LOQ LOT cap_cmim w=13.9u l=13.9u
* LOT sits at VSS, since the bank's varactor gates are on it. Only gate leakage flows through 63 kohm.
xrlot LOT VSS VSS rppd w=0.5u l=124u b=0
.ends quadrature
