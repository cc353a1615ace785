.subckt balun LO LOP LON GBP GBN LOM VDDA VSS

* INPUT
* 5 pF DC block, 5.5 ohm at 5.8 GHz, part of the match
xc1 LO in cap_cmim w=57.5u l=57.5u
xc2 in VSS cap_cmim w=18u l=18u

* PRIMARY
* The kit has no inductor model, so each winding is an ideal L with the series R of Q = 10 at 5.8 GHz
l1 in p1 1.132n
r1 p1 LOM 4.125
l2 LOM p2 0.621n
r2 p2 open 2.263
xc3 open VSS cap_cmim w=44.7u l=44.7u

* SECONDARIES
* Wound against the primary, so each K is positive with the return node written first
l3 GBP s1 6.446n
r3 s1 LOP 23.49
l4 LON s2 6.446n
r4 s2 GBN 23.49
k1 l1 l3 0.444
k2 l2 l4 0.444

* GATE LOADING
* 1.38 kohm from each gate to its return sets the loaded Q for the 5.45 to 6.15 GHz match
* and carries no DC current, since a winding shorts it
xr1 LOP GBP VSS rppd w=1u l=5.08u b=0
xr2 LON GBN VSS rppd w=1u l=5.08u b=0
* Unequal trims at the two gates centre the phase balance at the middle trim code
xc5 LOP VSS cap_cmim w=7.55u l=7.55u
xc6 LON VSS cap_cmim w=6.55u l=6.55u

* TRIM NODE BIAS
* LOM sits at VSS, so a varactor is inverted with its control at VDDA and depleted with it at VSS.
* Only gate leakage flows, so 63 kohm keeps LOM within a millivolt of VSS.
xr3 LOM VSS VSS rppd w=0.5u l=124u b=0

* WIRE LOAD ESTIMATE
* Gate nets about 100 um each on Metal5, input and trim nets about 50 um
cwlop LOP VSS 10f
cwlon LON VSS 10f
cwin in VSS 5f
cwlom LOM VSS 5f
.ends balun
