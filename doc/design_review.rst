Design review
=============

Before any design work the plan was read against the specification alone,
and concrete cases were worked through it: headroom, range, stability and
start-up at the worst corner, the logic's sequences and the cost of the
longest run. Each finding below comes with its failing case, and the plan was
fixed before the circuits were sized. A second reading of the plan later
added S1 and S2. The last column says what covers each finding today, and
"not yet run" where that part comes later. The review of the first cut and of
the revised plan follow in their own tables.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - PD high with HOLD high at ff, 85 C, 1.32 V: a HOLD switch ties a gate
       return to VDDA while VGB sits at VSS, so the return resistor draws tens
       to hundreds of uA against 2 uA.
     - blocks powerdown_current
     - The HOLD switches act only while HOLD and bias_en are both high, and
       sit alike on both returns.
     - powerdown bench, HOLD low and high, the larger printed; its picking
       code is tested with unequal values in both orders
   * - R2
     - VCM from a pMOS replica falls to 0.1 to 0.18 V at ss, -40 C, 1.08 V and
       leaves the nMOS second stage at its Vdsat.
     - blocks gain and wake at ss
     - VCM referred to VSS near 0.28 V; pMOS input pair in weak inversion with
       its well on its source; swing of 0.1 V a side; every OTA device 30 mV
       out of triode.
     - loop bench prints vcm_v and triode_margin_mv at every corner
   * - R3
     - A noise gain of 10 to 17 closes a 300 MHz GBW loop at 15 to 35 MHz, so
       the 10 MHz IF loses up to 3.4 dB and a model with an ideal Rf misses the
       transistors by more than the 1 dB row.
     - blocks model_agreement
     - TIA budget as closed-loop bandwidth of at least 40 MHz at ss; the model
       takes the TIA's complex transimpedance at 10 MHz from an AC bench.
     - loop bench prints f3db_mhz at every corner; model_gain agrees with the
       core's transient within 0.10 dB at tt, ss and ff; model tests: an
       amplifier of gain 10^12 gives 2/pi, a loop gain of 2 at -90 degrees
       costs 0.969 dB (doc/model.rst)
   * - R4
     - Without mismatch the differential LO at the IF nodes is zero at every
       code, so a sweep of differential isolation picks an arbitrary code.
     - blocks the trim choice
     - iso_db is taken single-ended; the differential figure is printed beside
       it.
     - isolation bench prints iso_db and iso_dm_db; make trim-sweep records
       both for the 16 codes (doc/trim.rst)
   * - R5
     - cap_cmim moves by 10 % at wcs and bcs while the inductors stay, moving
       the balun centre to about 5.53 and 6.11 GHz.
     - costs LO drive
     - S11 band 5.45 to 6.15 GHz; at least 0.5 V a gate at tt and 0.42 V at ss
       and ff.
     - balun bench prints S11 at 5.45, 5.8 and 6.15 GHz, each gate's
       amplitude and the phase error at tt, ss and ff
   * - R6
     - Ron of 30 ohm needs 27 to 40 um a switch, about 140 to 210 fF a side,
       against an 80 fF budget.
     - costs margin
     - Ron at most 35 ohm at tt; LO load at most 200 fF a side; the balun is
       designed against the quad's own load.
     - quad bench prints Ron and the gate load; balun bench uses the quad
   * - R7
     - LOM had no DC path but the varactors, so the bank was not monotonic
       and settled over milliseconds.
     - blocks the trim
     - LOM DC biased through at least 50 kohm of rppd.
     - make trim-sweep prints V(LOM) and the balun phase for the 16 codes; the
       trim_step bench and its row trim_return hold the phase after TRIM steps
       0000, 1111, 0000 within 0.1 degree in 100 ns at every corner
   * - R8
     - "Within 1 % of final" judged against the last sample of a short record
       passes a late or stuck output.
     - false pass of wake
     - PD high for 1 us first; run to READY plus 2 us; final is the mean of
       the last 0.5 us; a final under 50 mV or an IF pin within 0.1 V of a
       rail is refused; two clock phases, the worse kept.
     - measurement tests: an exponential in both polarities, a record cut
       short, a flat output, a clipped pin, a dead READY
   * - R9
     - A sticky READY can come up high with the bias off after VDDD ramps, or
       survive a PD glitch.
     - costs robustness
     - READY decoded from the state register with if_rst_n, and bias_en the
       inverse of PD, so READY high means bias on and IF released; PD high
       while VDDD ramps; HOLD changed only while PD is high (D4).
     - Icarus self-checking bench against a reference model of the sequence,
       with every state code deposited with PD low, a start from X with PD
       high and PD glitches during READY; reset test; planted fault
       ready_one_bit caught
   * - R10
     - With VDDA at 1.32 V and VDDD at 1.08 V in power-down, a VDDD-high
       enable into a VDDA inverter leaks through its pMOS.
     - costs powerdown margin
     - Every sequencer output into VDDA circuits is low in power-down.
     - powerdown and wake at ff, 85 C, VDDA 1.32 V, VDDD 1.08 V (make
       crossings, doc/crossings.rst)
   * - R11
     - The worst of 30 mismatch draws lands 7 to 11 dB below the median.
     - costs margin
     - Isolation and IIP2 budgeted as the worst of 10 seeds at tt.
     - 300-seed runs at tt of isolation (make seeds, doc/trim.rst) and of
       model_iip2 (make seeds-iip2, doc/model.rst): IIP2's worst of ten lies
       7 to 14 dB under the median of 35.9 dBm
   * - R12
     - The crossing of fast and hot at low supply was never run.
     - procedural
     - Crossings follow the specification.
     - each block's shortest bench at the crossings (make crossings,
       doc/crossings.rst)
   * - R13
     - The sequencer under d_cosim draws no simulated current, so the macro
       bench omits the registers from the supply figure.
     - cosmetic
     - Supply current from its own bench with the sequencer's kit-cell
       netlist at transistor level.
     - supply bench at tt
   * - S1
     - wake_us is the later of READY and settling, so READY at 875 ns with the
       IF still 3 % off and settled at 980 ns passes the 1 us row while a
       user sampling on READY sees a 3 % error.
     - false pass of wake
     - The wake bench prints ready_margin_ns, READY time less the last exit
       from the 1 % band, the smaller of the two clock phases, and a row of
       the project's own configuration holds it at 60 ns or more (see C2).
     - row wake_valid_at_ready; measurement test with the output settling
       after READY
   * - S2
     - The trim rule chose the code at the minimum of iso_db, which is the
       code of largest LO leakage, since a larger iso_db is better.
     - wrong trim code
     - The trim code is chosen at the maximum of iso_db.
     - make trim-sweep chooses code 8 at 70.4 dB (doc/trim.rst); its test
       checks the pick in both orders

Review of the first cut
-----------------------

The first cut was read as at a design review, with the logs of one whole
sign-off run from a clean clone on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The run took 47 minutes and 255 CPU minutes on 8 cores, over two hours
       on 2 cores. The wake and powerdown decks held two sequencers as kit
       cells, and the macro deck ran its LO through the whole wake-up.
     - blocks landing on 2 cores
     - One macro a deck with the sequencer in d_cosim; the macro's LO and RF
       start 155 ns before READY; reltol 1e-3 with a 4 ps ceiling in the
       macro deck; no step ceiling in the supply deck.
     - CPU time of every bench at its slowest corner, doc/costs.rst and the
       README
   * - C2
     - READY rose at 0.867 us, 13 % under the 1 us row, with the IF valid
       270 ns earlier.
     - costs margin on the main row
     - bias_en follows PD; N_BIAS 9 and N_SETTLE 2 from the extracted core;
       READY at 0.470 us.
     - rows ready_time, bias_settle and wake_valid_at_ready (60 ns) at every
       corner on the extracted core
   * - C3
     - HOLD pulled the gate returns to the rails against VGB, 0.17 mA, and
       moved VGB.
     - costs test-mode current
     - HOLD opens the VGB feed and ties the far end of each return to its
       rail.
     - rows hold_current, hold_vgb_shift, gate_return_p and gate_return_n
       (lobias bench with the real bias) at every corner
   * - C4
     - The plan's cost table was wrong by 3 to 10 times.
     - procedural
     - Measured costs replace the estimates.
     - doc/costs.rst
   * - C5
     - The OTA draws 0.98, 1.70 and 2.69 mA at ss, tt and ff, so a datasheet
       of tt alone hides the ff current.
     - cosmetic
     - The supply bench runs at every corner; its row stays at tt.
     - stretch row supply_current_corners, printed at every corner

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The count rule and the 0.6 us target did not fit, and the start-up
       bench measures the bias block alone.
     - costs wake margin
     - The wake bench prints bias_settle_ns (bias_en to VCM, VGB and the VDDA
       current within 1 %); the bias mirrors now settle in 128 ns at ss;
       9 bias clocks (281 ns) hold twice that.
     - row bias_settle (at most 140 ns with 9 bias clocks, 125 ns since
       N_BIAS is 8) and ready_time at every corner, extracted core
   * - D2
     - A late LO alone could not bring the macro deck within budget.
     - blocks the CPU budget
     - RF and LO start late; reltol 1e-3 with a 4 ps ceiling, checked against
       a run at reltol 1e-4.
     - macro CPU time, doc/costs.rst
   * - D3
     - The budgets sat below the measured costs.
     - blocks the CPU budget
     - Sequencer in d_cosim in the wake and powerdown decks; faults aimed at
       short benches.
     - the sign-off log's CPU times, doc/costs.rst
   * - D4
     - HOLD could change while READY was low.
     - costs gain after a mode change
     - HOLD changes only while PD is high.
     - the pin table; the wake and powerdown benches change HOLD only in
       power-down
   * - D5
     - The HOLD limits had no figure.
     - lets C3 recur
     - A lobias bench with the real bias block prints the current and the
       VGB shift that HOLD adds.
     - rows hold_current and hold_vgb_shift; planted fault
       lo_bias_feed_polarity

Review of the complete sign-off
-------------------------------

The first complete sign-off met every locked row on the extracted core but
IIP2. This review worked from that run's own bench data.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - IIP2 was 23.3, 23.8 and 24.2 dBm at the worst of ten seeds at tt, ss
       and ff against 40. In the model, cutting the TIA's common-mode
       response below 1 GHz to a tenth gave 34.7 dBm, and a thirtieth with
       0.1 V more gate overdrive gave 43.5 dBm. The TIA's common-mode input
       impedance was 2.3 kohm with 13 to 20 ohm of differential-to-common-mode
       conversion at the worst seeds, and its input level spread from 0.19 to
       0.37 V.
     - blocks iip2
     - An input common-mode loop in the OTA, an integrator on the output
       CMFB's reference, and VGB raised by about 0.14 V within the gate-stress
       rule.
     - rows iip2, tia_cm_impedance_10 and _20, tia_dm_to_cm, tia_input_level,
       tia_output_level (model_iip2, ten seeds at every corner); make
       seeds-iip2; make iip2-check (doc/model.rst)
   * - E2
     - The two-tone transients behind the model's comparison were run from
       decks that were not kept.
     - procedural
     - bench/iip2_check.sp and make iip2-check, run without mismatch and over
       ten seeds at tt.
     - doc/iip2_check.csv and doc/model.rst
   * - E3
     - The loop bench's triode margin used typed-in vdsat estimates from the
       first cut.
     - costs trust in a design figure
     - The margin is read from each OTA device's own operating point (vds
       and vdss), the devices found by their terminals in the run's netlist
       (macdor/oppoint.py, tested).
     - loop bench at every corner; make crossings (doc/crossings.rst)
   * - E4
     - Noise was 13.2 nV/rtHz at tt against the 5 nV/rtHz stretch row,
       shared by the first stage's sinks, input pair and pull-ups.
     - costs the stretch row
     - The noise bench prints each device group's share. A first stage sized
       toward 5 nV/rtHz lost the output common-mode loop's margin and was not
       adopted (doc/tia.rst).
     - noise bench at every corner; stretch row noise_stretch, open

Review of the plan's second revision
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The quadrature pair's LO network split 0 dBm between two baluns, so
       each gate would get about 0.36 V against 0.5 V.
     - blocks the pair's LO target
     - Each balun takes 0 dBm as in the single macro.
     - iq_lo at every corner and seed: the four gate amplitudes (rows
       iq_gate_amplitude and iq_gate_amplitude_typical); the LO pin takes
       +3.7 dBm
   * - F2
     - Two DC loops on one node: in reset the TIA's switches join its inputs
       and outputs, and in the pair the four TIA inputs are one DC node.
     - costs the wake row; breaks the pair's operating point
     - The input loop's injectors are cut from the inputs while if_rst_n is
       low and keep their current, so the supply does not step; the output
       level integrator holds the CMFB's reference at VCM in reset. N_BIAS
       8 and N_SETTLE 3 come from wake runs that include the release. In
       the pair only the I TIA's input loop holds the four TIA inputs, and
       the Q OTA's injector pins go to VSS, so no current runs between loops.
     - rows wake, wake_valid_at_ready, ready_time and bias_settle at every
       corner, extracted core; the pair's iq_input_level, iq_output_level
       and iq_wake at every corner
   * - F3
     - A gate-stress rule of VDDA at every corner took away at ss the
       overdrive that IIP2 needs.
     - blocks iip2 at ss
     - The rule is a fixed 1.32 V of peak gate-to-channel voltage.
     - row gate_stress (balun bench, real VGB and VCM, from the LO's start)
       at every corner and make crossings
   * - F4
     - Cutting only the first stage's noise leaves 6.7 nV/rtHz.
     - costs the stretch row
     - Every device group gets a share of the budget; the noise bench prints
       the shares.
     - noise bench; doc/tia.rst
   * - F5
     - The cost table's caps added to more than CI's 120 minutes on two
       cores with the pair.
     - procedural
     - Caps restated from the measured run; the pair lands only with a
       measured two-core run that fits.
     - README cost table from the sign-off log, with the pair's benches

Review of the redesigned amplifier
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E5
     - IIP2 was 37.0, 30.4 and 32.1 dBm at the worst of ten seeds at tt, ss
       and ff (model, CI run of 7034f59), set by the TIA's own second-order
       product under mismatch.
     - blocks iip2
     - The group diagnostic and deterministic runs traced the product to
       the OTA's DC offsets: they drive current through the ring, that
       current unbalances the output drivers, and the drivers' curvature
       turns the tones into a differential product. 215 ohm input resistors
       ahead of the virtual ground cut the offset current and the output
       swing for a given gain, and the worst seed is now 53.0, 48.5 and
       49.2 dBm (model from extracted blocks, CI run of 8fdf3e9). The OTA is
       unchanged, so it was not drawn again.
     - row iip2 at every corner over ten seeds, with the ring's and the
       TIA's parts printed; make tia-groups (doc/tia_groups.csv); make
       iip2-check; make seeds-iip2 (doc/model.rst)
   * - E6
     - The README's tables and the datasheet gave the figures of an older
       commit.
     - costs trust in the documents
     - Both regenerated from the sign-off run of the final commit, each
       figure naming it.
     - make datasheet; README
   * - E7
     - macdor/measure.py imported intercept_dbm from macdor/model.py, which
       imports measure.
     - cosmetic
     - The intercept lives in measure.py, which imports nothing from the
       model.
     - the import graph; tests/test_model.py

Review of the plan's third revision
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - An AC-coupled push-pull output would step the loop gain across its
       corner and leave a slow tail through the wake bench's 1 % band.
     - blocks the wake row
     - No coupled node was added: the output stage is unchanged.
     - rows wake, wake_valid_at_ready and bias_settle at every corner
   * - G2
     - Degenerating the injectors lifts icm_x toward triode, and longer
       injectors or sinks cost the common-mode margins.
     - blocks the common-mode margins
     - Not needed. Degenerated first-stage sinks were tried and failed in
       a similar way, since the drop scales with a bias current that moves
       2.6 times over the corners (doc/failures.rst).
     - loop bench at every corner; make crossings
   * - G3
     - The model adds the ring's and the TIA's products as phasors, so the
       budget must add them in phase.
     - costs the row's margin
     - model_iip2 prints iip2_ring_dbm and iip2_tia_dbm beside the total.
       The TIA's part is at least 57.9, 47.3 and 52.8 dBm at tt, ss and ff
       (model, CI run of 8fdf3e9), against 44 needed; it misses the 51 dBm
       aim at ss.
     - model_iip2 at every corner
   * - G4
     - The wake bench's 50 mV floor limits how much gain can be traded.
     - costs a lever
     - The input resistors cost about 10 dB of conversion gain. The wake
       bench's final output is 62 mV at ss, and the gain row keeps 6.6 dB
       (extracted OTA and quad, CI run of 8fdf3e9).
     - wake final_mv at every corner; row gain
   * - G5
     - A 30-minute CI run on two cores could not hold with today's
       simulation time.
     - procedural
     - The two-core run is measured and quoted in the README.
     - README cost table

Review of the quadrature pair
-----------------------------

The built pair was read against the specification and the plan by a
reviewer with no part in its design, from the pair's netlists, benches and
one sign-off run of its configuration on the working tree, with two short
runs of its own at ss, seed 4. The findings and what was done about each:

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The I/Q phase is held under mismatch at the gate drives, but the IF
       outputs' error is about 1.57 times the gate drives' (IQTRIM sweep at
       tt). At ss, seed 4, the core's conversion bench gave 1.80 degrees at
       the gates and 2.29 degrees at the outputs.
     - blocks the plan's 2 degrees at every seed
     - Not fixed. With trapezoidal steps the same bench over ten seeds at
       ss gave 1.93 degrees for seed 4 and 2.01 for seed 2 (commit
       6e40d5f, outside CI). The outputs under mismatch would cost about
       90 CPU minutes in CI, and the ss drift of the coupler is a redesign.
       Listed in signoff/pending as iq_phase_outputs_seeds.
     - rows iq_phase_gates_seeds (gates) and iq_phase_outputs (outputs,
       no mismatch); open item
   * - P2
     - Gear integration at a 4 ps step damps the LO and moves the I/Q
       phase by about 0.2 degree against trapezoidal steps.
     - costs margin
     - The step control of the pair's conversion decks was checked against
       trapezoidal 4 ps steps and reltol 1e-4 (doc/costs.rst).
     - doc/costs.rst
   * - P3
     - The pair's bias settles in 136.6 ns at ss (CI run of 3b1a336), over
       the single macro's 125 ns, which the sequencer's eight bias clocks
       assume.
     - costs margin
     - Rows iq_bias_settle and iq_wake_valid_at_ready added. The first is
       open in signoff/pending after three attempts on bias_pair, the best
       127.5 ns (doc/quadrature.rst); the IF is still valid 116 ns before
       READY.
     - rows iq_bias_settle and iq_wake_valid_at_ready at every corner
   * - P4
     - The Q TIA's open injector pins had no defined DC, and one operating
       point at ss fell back to ngspice's transient solution.
     - procedural
     - The Q OTA's injector pins go to VSS, so the sources' current flows
       to ground as it does through the sinks of the I OTA.
     - iq_lo at every corner and seed (no transient fallback)
   * - P5
     - No stability row for the loops that the pair changed: the I TIA's
       input loop now holds all four TIA inputs.
     - procedural
     - bench iq_loop breaks both TIAs' differential and output
       common-mode loops and the shared input loop with both rings in HOLD.
     - rows iq_phase_margin_dm and iq_phase_margin_cm at every corner
   * - P6
     - No gate-stress row, though the pair's LO pin takes +3.7 dBm.
     - procedural
     - iq_lo prints the peak gate-to-channel voltage from the LO's start.
     - row iq_gate_stress, ten seeds at every corner
   * - P7
     - Gain imbalance is 0.26 dB at ss against 0.3 dB, and 0.277 dB at ss,
       seed 4; the row runs without mismatch.
     - costs margin
     - Not fixed; listed with P1 in signoff/pending.
     - row iq_gain_imbalance; open item
   * - P8
     - The HOLD output in iq_wake is 54.7 mV at ss, near the wake
       measurement's 50 mV floor, and the pair was not run at the crossings.
     - costs margin
     - Not run; listed in signoff/pending as iq_crossings.
     - open item
