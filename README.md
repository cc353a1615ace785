# MACDOR

MACDOR is a duty-cycled 5.8 GHz direct-conversion downconverter macro for the receiver of a Doppler motion-sensing radar on IHP SG13G2. It wakes from power-down to a settled IF output in under 1 us, so the radar can sleep between chirps. A lumped Marchand balun turns the single-ended LO into two antiphase gate drives for a passive nMOS ring, and a 4-bit MOS-varactor bank on the balun's mid node trims its phase balance, which sets the LO leaking to the ring's IF nodes. The ring commutates the RF current through two input resistors into a two-stage fully differential transimpedance amplifier. A constant-gm reference biases the macro, and a SystemVerilog sequencer brings it up and asserts READY. A Python model of the ring, fed by block benches at the same corner and seed, judges IIP2 and is held to the transistors' conversion gain.

```
 LO ──► balun ──LOP/LON──► quad gates          TRIM[3:0] ──► trim_bank ──► balun mid node LOM
          │ GBP/GBN (gate returns)
          ▼
       lo_bias ◄── VGB, HOLD, bias_en
 RFP/RFN ──► quad ──IFQP/IFQN──► tia (ota + Rin, Rf, Cf, Cif, reset) ──► IFP/IFN
                                   ▲ IBIAS, VCM
 PD, CLK ──► macdor_seq ──bias_en, if_rst_n──► bias, lo_bias, tia   ──► READY
```

The sequencer raises bias_en as soon as PD falls, synchronises PD in two stages, holds the IF in reset for 8 clocks, releases it and raises READY 4 clocks later. READY therefore rises at most 15 clocks (469 ns at 32 MHz) after PD falls. The counts come from the core at its slowest corner: the bias, VCM and the supply current settle within 1 % in about 100 ns at ss, so 8 clocks hold twice that, and the IF, with the input common-mode loop released with it, settles well before READY.

## Results

The figures below come from the CI run described under Simulation cost (`signoff run` on each configuration, on a clean clone of commit 3b1a336, whose single-macro figures are those of commit 8fdf3e9 to the last digit), at tt (tt, 1.2 V, 27 C), ss (ss, 1.08 V, -40 C, wcs passives) and ff (ff, 1.32 V, 85 C, bcs passives), with the worst value and its corner. The quad, the trim bank and the OTA with its CMFB are simulated from their extracted layouts (capacitance only, parallel fingers merged); the balun, lo_bias, bias, the TIA's passives and the kit buffers are schematics with estimated wire loads. signoff labels such a mixed run "schematic" in its table. The sequencer runs in Icarus through d_cosim, except in the supply bench, which holds its routed netlist from the stock OpenROAD flow as kit cells at transistor level. The trim code is 8, chosen by `make trim-sweep` (doc/trim.rst). doc/datasheet.rst (`make datasheet`) has every row with its margin, and the curves.

| row | limit | tt | worst | bench |
|---|---|---|---|---|
| whole macro at typical: PD falls, READY rises, RF at LO + 10 MHz converts | >= 10 dB | 17.2 dB | tt only | macro |
| conversion gain, RF pins to IF pins, RF at LO + 10 MHz | >= 10 dB | 17.2 dB | 16.7 dB (ff) | macro |
| wake-up, PD falling to READY with the IF within 1 % | <= 1 us | 0.470 us | 0.470 us (ss) | wake |
| power-down current, larger of HOLD low and high | <= 2 uA | 0.009 uA | 0.308 uA (ff) | powerdown |
| active supply current, LO drive excluded | <= 2.6 mA | 2.04 mA | tt only | supply |
| LO-to-IF isolation, single-ended, 10 seeds a corner | >= 35 dB | 67.0 dB (worst seed) | 60.5 dB (ff, seed 8) | isolation |
| phase margin, differential loop | >= 55 deg | 74.2 deg | 71.3 deg (ff) | loop |
| phase margin, common-mode loops (the smaller of output and input) | >= 50 deg | 56.6 deg | 53.2 deg (ss) | loop |
| bias start-up from power-down, reference within 2 % | <= 0.3 us | 0.040 us | 0.050 us (ss) | startup |
| IIP2, 10 seeds a corner, model | >= 40 dBm | 53.0 dBm (seed 6) | 48.5 dBm (ss, seed 5) | model_iip2 |
| model gain less the transistors' gain, magnitude | <= 1 dB | 0.06 dB | 0.06 dB (ss) | model_gain |
| sequencer bench and reset test failures | 0 | 0 | | seq_bench (Icarus) |
| sequencer setup slack, slow and fast Liberty, 5 % derate | >= 0 ns | 4.18 ns | 4.18 ns (slow) | seq_flow (stock flow) |
| sequencer hold slack, slow and fast Liberty, 5 % derate | >= 0 ns | 0.11 ns | 0.11 ns (fast) | seq_flow |
| sequencer route and DRC violations | 0 | 0 | | seq_flow |
| IIP2 (stretch) | >= 50 dBm | 53.0 dBm | 48.5 dBm (ss), unmet | model_iip2 |
| input-referred noise at 100 kHz (stretch) | <= 5 nV/rtHz | 15.4 | 16.7 (ff), unmet | noise, an estimate from .noise in HOLD |

IIP2 meets its row at every corner. The TIA's own second-order product had set it: the OTA's DC offsets drive current through the ring, the two output drivers then carry different currents, and their curvature turns the tones into a differential product. A 215 ohm input resistor ahead of each side of the virtual ground cuts that current and the output swing for a given gain, at a cost of about 10 dB of conversion gain. model_iip2 prints the ring's part and the TIA's part beside the total (worst of ten 54.7 and 57.9 dBm at tt, 50.6 and 47.3 dBm at ss, 58.5 and 52.8 dBm at ff). The 300 seeds at tt (`make seeds-iip2`) give a median of 62.5 dBm and a worst of 49.8 dBm. The core's two-tone transient in transistors (`make iip2-check`, tt only) gives 47.4 dBm without mismatch and 44.6 dBm at the worst of ten seeds, 6 to 12 dB under the model, because of a floor from the ring and its drive that the model does not describe. doc/model.rst has the analysis, the diagnostic `make tia-groups` and the attempts, and signoff/pending lists the floor and the differential-to-common-mode conversion (4.16 ohm at ss, seed 6, against the project's 2 ohm).

Rows of the project's own configuration, which hold the wake-up budget and the repairs of the design review:

| row | limit | tt | worst | bench |
|---|---|---|---|---|
| READY less the IF's last exit from the 1 % band | >= 60 ns | 120.8 ns | 117.4 ns (ss) | wake |
| PD falling to READY | <= 0.6 us | 0.470 us | 0.470 us (ss) | wake |
| bias_en to VCM, VGB and VDDA current within 1 % | <= 125 ns | 72 ns | 97 ns (ss) | wake |
| VDDA current that HOLD adds | <= 10 uA | 0.001 uA | 0.049 uA (ff) | lobias |
| VGB shift in HOLD | <= 10 mV | 0.002 mV | 0.118 mV (ff) | lobias |
| gate return time, GBP and GBN | <= 20 ns | 13.6 ns | 17.6 ns (ss) | lobias |
| balun phase 100 ns after TRIM 0000, 1111, 0000 | <= 0.1 deg | 0.002 deg | 0.004 deg (ff) | trim_step |
| peak gate-to-channel voltage of the switches | <= 1.32 V | 1.198 V | 1.246 V (ss) | balun |
| TIA common-mode input impedance at 10 and 20 MHz, 10 seeds a corner | <= 230 ohm | 160 ohm | 196 ohm (ss, seed 2) | model_iip2 |
| TIA differential-to-common-mode conversion, 10 seeds a corner | <= 2 ohm | 1.94 ohm | 4.16 ohm (ss, seed 6), unmet | model_iip2 |
| TIA input level and output common mode less VCM, 10 seeds a corner | within 20 mV | 7.3 mV | 11.0 mV (ff, seed 5) | model_iip2 |
| phase margin of the output and input common-mode loops | >= 50 deg | 63.1, 56.6 deg | 61.4, 53.2 deg (ss) | loop |
| active supply current at every corner (stretch, for the datasheet) | <= 2.6 mA | 2.04 mA | 3.22 mA (ff), unmet | supply |

The drawn blocks each pass their own configuration of kind analog (DRC with the kit's KLayout deck, LVS, extraction and one row on the block alone):

| block | area | row | tt | ss | ff |
|---|---|---|---|---|---|
| quad (signoff/quad.toml) | 514 um2 | Ron <= 35 ohm at tt | 33.7 ohm | | |
| trim_bank (signoff/trim_bank.toml) | 9555 um2 | smallest code step >= 0.5 LSB | 0.998 | 0.999 | 0.998 |
| ota (signoff/ota.toml) | 13568 um2 | differential phase margin >= 55 deg | 74.6 deg | 74.2 deg | 72.0 deg |

Four planted faults are caught, each a patch in tests/faults applied to a copy:

| fault | slip | caught by |
|---|---|---|
| quad_open_strap | a drain strap left out of the quad's layout | LVS of signoff/quad.toml |
| lo_bias_feed_polarity | the GBP feed switch gated by the wrong phase of HOLD | hold_current, 15.7 to 118 uA over the corners |
| tia_reference_net | the TIA's common-mode reference wired to VGB in the core | model_agreement, 2.2 to 8.0 dB over the corners, since the TIA's own bench wires it right |
| ready_one_bit | READY decoded from one state bit | sequencer_bench, 24 failures |

The loop bench also prints the OTA's own figures on the extracted OTA: DC gain 49.9 dB at tt and 47.8 dB at ff (target 50 dB), closed-loop bandwidth 140 MHz at tt and 112 MHz at ss (target 40 MHz at ss), and supply current of the OTA and bias 2.03 mA at tt and 3.21 mA at ff (target 1.9 mA). The misses at ff and the OTA's triode margin at ff and at two crossings (doc/crossings.rst) are open items in signoff/pending.

## Quadrature pair

The pair is a second top level for a radar that must tell approaching from receding motion: two of the macro's rings and TIAs on one RF input, a lumped quadrature coupler that drives the I ring's balun at 0 degrees and the Q ring's 90 degrees later, and a second varactor bank that trims the I/Q phase once. The single macro stays the product that the specification's rows judge, and the pair is signed off by its own configuration, signoff/macdor_iq.toml, with the project's own rows. doc/quadrature.rst has the design and the choice of the network.

```
                          ┌─► balun (TRIM) ──► quad I ──► tia (input loop) ──► IFIP/IFIN
 LO (+3.7 dBm) ──► coupler┤ LOI, 0 deg            ▲
          IQTRIM ──► bank ┤ LOQ, -90 deg     RFP/RFN, shared
                          └─► balun (TRIM) ──► quad Q ──► tia_follower ──────► IFQP/IFQN
 PD, CLK ──► macdor_seq ──► bias_pair, both lo_bias, both TIAs ──► READY
```

| pin | direction | function |
|---|---|---|
| LO | in | LO from a 50 ohm source, +3.7 dBm at 5.8 GHz: 3 dB for the split and the coupler's largest loss, so each balun receives 0 dBm |
| IFIP, IFIN | out | differential IF of the I channel, common mode at VCM |
| IFQP, IFQN | out | differential IF of the Q channel, which leads the I channel by 90 degrees for RF above the LO |
| IQTRIM[3:0] | in | I/Q phase trim, static, tied to code 8 |
| others | | as in the single macro |

| row | limit | tt | worst | bench |
|---|---|---|---|---|
| whole pair with its sequencer: conversion gain of the I channel, RF at LO plus 10 MHz, after READY | >= 10 dB | 15.6 dB | 15.0 dB (ff) | iq_macro |
| whole pair with its sequencer: conversion gain of the Q channel, RF at LO plus 10 MHz, after READY | >= 10 dB | 15.6 dB | 15.2 dB (ff) | iq_macro |
| gain of the I channel less that of the Q channel, magnitude | <= 0.3 dB | 0.0462 dB | 0.221 dB (ff) | iq_macro |
| phase of the Q output against the I output less 90 degrees, magnitude, after the fixed IQTRIM code | <= 2 deg | 0.144 deg | 1.44 deg (ff) | iq_macro |
| image rejection from the two outputs' gain and phase imbalance | >= 30 dB | 50.6 dB | 35.0 dB (ff) | iq_macro |
| differential gate drive of the I ring against the Q ring's less 90 degrees, magnitude, after the fixed IQTRIM code | <= 2 deg | 0.0799 deg | 1.08 deg (ss) | iq_lo |
| the gate drives' I/Q phase error under ten fixed mismatch seeds | <= 2 deg | 0.586 (seed 5) deg | 1.58 deg (ss, seed 4) | iq_lo |
| LO-to-IF isolation of each ring, single-ended as in the single macro, the smaller of the two rings | >= 35 dB | 65.4 (seed 8) dB | 59.6 dB (ff, seed 8) | iq_lo |
| smallest LO amplitude of the four gate nodes, both quads as load | >= 0.5 V | 0.562 V | 0.562 V (tt) | iq_lo |
| smallest LO amplitude of the four gate nodes, both quads as load | >= 0.42 V | 0.562 V | 0.536 V (ss) | iq_lo |
| DC level of the four TIA inputs less VCM, the farthest, LO running | within 20 mV | 6.37 (seed 9) mV | 7.35 mV (ss, seed 9) | iq_lo |
| output common mode of both TIAs less VCM, the farthest, LO running | within 20 mV | -9.36 (seed 1) mV | -13.2 mV (ff, seed 1) | iq_lo |
| differential loops of both TIAs, both rings in HOLD on one source, the smaller | >= 55 deg | 74.3 deg | 71.1 deg (ff) | iq_loop |
| output common-mode loops of both TIAs and the shared input loop, the smallest | >= 50 deg | 63.2 deg | 61.6 deg (ss) | iq_loop |
| peak gate-to-channel voltage of the four switch gates, VGB plus the gate swing less VCM, from the LO's start | <= 1.32 V | 1.22 (seed 1) V | 1.27 V (ss, seed 7) | iq_lo |
| return loss at the pair's LO pin, the least over 5.45, 5.8 and 6.15 GHz, both LO chains as load | >= 10 dB | 14.3 dB | 14.2 dB (ss) | quadrature |
| available power at the LO pin against the power into the two balun inputs | <= 1 dB | 0.575 dB | 0.651 dB (ss) | quadrature |
| PD falling to READY with both differential IF outputs within 1% of final; LO static, 10 mV DC input | <= 1.0 us | 0.47 us | 0.47 us (ss) | iq_wake |
| READY time less the later channel's last exit from 1% of final, the smaller of two clock phases | >= 60 ns | 118.4 ns | 115.6 ns (ss) | iq_wake |
| bias_en rising to VCM, VGB and the VDDA current within 1% of final, the later of two wake-ups | <= 125 ns | 99.6 ns | 136.6 ns (ss), unmet | iq_wake |
| active supply current of VDDA and VDDD, LO drive excluded | <= 5.2 mA | 4.1 mA | 4.1 mA (tt) | iq_supply |
| input-referred noise of the noisier channel at 100 kHz, both rings held in one phase on one source; an estimate from .noise (stretch) | <= 5 nV/rtHz | 18.3 nV/rtHz | 20.0 nV/rtHz (ff), unmet (stretch) | iq_noise |

The pair's figures come from the CI run of commit 3b1a336 described under Simulation cost, with the quad, trim bank and OTA extracted and the coupler, baluns, lo_bias and bias as schematics; signoff labels such a run "schematic". Rows with seeds run ten at each corner, and the tt column then gives the worst tt seed. The IQTRIM code is 8, chosen by `make iq-trim-sweep` at tt without mismatch at the least I/Q phase error of the two IF outputs (doc/iq_trim_sweep.csv). Each channel loses about 1.6 dB of gain and the noisier one about 1.5 dB of noise against the single macro, because both rings share one source and each sees the other's switches. The planted fault iq_balun_swap, which feeds each balun from the other's coupler output, is caught by iq_phase_gates at every corner. signoff/pending lists the pair's open items: the bias settling of 136.6 ns at ss against the single macro's 125 ns budget, the outputs' I/Q phase under mismatch (ten seeds of the core's conversion bench at ss, outside CI, gave up to 2.01 degrees at the outputs while the gate drives, which the row takes, gave up to 1.57), the crossings, which were not run for the pair, and the noise stretch row.

## Simulation cost

CPU minutes of each bench at its slowest corner, and in all, from the run folders of one CI run on two cores (the time from each run's deck to its log, one ngspice thread a run, two runs at a time). doc/costs.rst has the step-control checks behind the macro, supply and pair decks.

| bench | runs | slowest run, CPU minutes | all runs, CPU minutes | budget a run |
|---|---|---|---|---|
| macro | 3 | 5.85 (ss) | 17.0 | 6 |
| wake | 3 | 0.49 (ff) | 1.23 | 1 |
| supply | 3 | 2.33 (ss) | 6.13 | 3 |
| powerdown | 3 | 0.16 (ss) | 0.42 | 1 |
| loop | 3 | 0.04 (ss) | 0.11 | 1 |
| startup | 3 | 0.09 (tt) | 0.26 | 1 |
| noise | 3 | 0.02 (ss) | 0.04 | 1 |
| lobias (HOLD) | 3 | 0.10 (ss) | 0.29 | 1 |
| balun | 3 | 0.09 (tt) | 0.24 | 1 |
| trim_step | 3 | 1.01 (ff) | 2.83 | 1 |
| isolation | 30 | 0.65 (ff, seed 9) | 15.9 | 1 |
| model_gain | 3 | 1.53 (tt) | 4.44 | 2 |
| model_iip2 | 30 | 0.43 (ss, seed 7) | 7.34 | 0.5 |
| seq_bench | 1 | under 0.01 | under 0.01 | 0.5 |
| seq_flow (stock flow, timing at two corners, the kit's DRC) | 1 | 1.05 | 1.05 | 3 |
| drawn blocks: DRC, LVS, extraction and their rows | 3 configurations | | about 1.5 | 3 |
| planted faults of the single macro (four) | 4 | | about 8 (3.9 minutes of wall time on two cores) | 15 in all |
| iq_macro (the pair) | 3 | 6.07 (ss) | 17.8 | 10 |
| iq_lo | 33 | 0.39 (ff, seed 8) | 10.3 | 0.5 |
| iq_wake | 3 | 0.82 (ss) | 2.28 | 1 |
| iq_supply | 1 | 2.13 (tt) | 2.13 | |
| iq_loop, iq_noise, quadrature | 3 each | 0.15 (quadrature, tt) | 0.74 | |
| planted fault of the pair (iq_balun_swap) | 1 | | about 1.4 (42 s of wall time on two cores) | |

The pair's benches take 33.3 CPU minutes and its fault about 1.4, against the plan's 48. The whole of CI (install, build with the sequencer's flow, layout and extraction, tests and the five sign-off runs), run by `bash .ci/run` on a clean clone of commit 3b1a336 with an empty HOME and pinned to two of this machine's 8 cores with taskset, took 54.9 minutes of wall time and 100.4 CPU minutes, inside CI's 120 minutes. The run of commit 8fdf3e9, before the pair, took 37.9 minutes and 67.9 CPU minutes. trim_step's slowest run (1.01 CPU minutes at ff) is just over its 1-minute share, as it was before.

## Set-up and use

On a fresh machine with the tools listed below, these two commands do all of the set-up:

    make typ     # installs the Python packages, builds the sequencer (stock flow) and the drawn core, runs the whole macro at typical
    make test    # measurement, model, netlist and datasheet tests and the sequencer's Icarus benches

Other targets:

| target | what it runs |
|---|---|
| `make wake CORNER=ss` | PD falls, the sequencer runs, READY rises, at one corner |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make build` | the sequencer's Icarus model, its stock OpenROAD flow and routed kit-cell netlist, the layout and its extraction |
| `make seq-flow` | the stock flow of the sequencer into build/seq/flow, with its slacks and violations |
| `make model` | model_gain at tt through signoff sim, then the ring model's table (doc/model.rst) |
| `make datasheet` | doc/datasheet.rst and its curves from the last sign-off run (a clone without one runs `make signoff` first) |
| `make layout` | build/layout/quad.gds, trim_bank.gds and ota.gds from layout/draw.tcl in Magic |
| `make extract` | each drawn block's extraction, and the same with parallel fingers merged, in build/extracted |
| `make trim-sweep` | isolation at tt without mismatch for all 16 codes; writes bench/trim_code.sp, doc/trim_sweep.csv and .png |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst) |
| `make seeds` | 300 seeds of the isolation bench at tt (doc/trim.rst) |
| `make seeds-iip2` | 300 seeds of model_iip2 at tt, written to doc/iip2_seeds.csv (doc/model.rst) |
| `make iip2-check` | two-tone IIP2 of the core's transistors at tt, without mismatch and over ten seeds, written to doc/iip2_check.csv, and of both channels of the pair without mismatch |
| `make typ-iq` | the whole quadrature pair at typical (iq_macro) |
| `make iq-trim-sweep` | the pair's core at tt without mismatch for all 16 IQTRIM codes; writes bench/iq_trim_code.sp, doc/iq_trim_sweep.csv and .png |
| `make quadrature-choice` | the pair's LO network against an LC phase-shift pair at every corner, both LO chains as load (doc/quadrature.rst) |
| `make tia-groups` | the TIA's own second-order product at ss over ten seeds, with every device's mismatch and with one device group's at a time, written to doc/tia_groups.csv |

## Pins

| pin | direction | function |
|---|---|---|
| RFP, RFN | in | RF input from a 100 ohm differential source, held at VCM by about 500 kohm each |
| LO | in | LO from a 50 ohm source, 0 dBm at 5.8 GHz |
| IFP, IFN | out | differential IF, common mode at VCM |
| TRIM[3:0] | in | balun phase trim, static, tied to code 8 |
| HOLD | in | test mode that holds the quad in one phase; change it only while PD is high |
| PD | in | power-down, high is off; keep it high while VDDD ramps |
| CLK | in | 32 MHz sequencer clock |
| READY | out | high once the IF output is valid |
| VDDA, VDDD | supply | 1.08 to 1.32 V each |
| VSS | ground | |

## Tools

The project needs `signoff`, the tested sign-off command of this machine (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME`, Magic, KLayout with its Python module (`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and Python 3 with numpy, scipy, matplotlib and pytest (installed by `scripts/install.sh`).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file: balun, trim_bank, quad, lo_bias, ota, bias, quadrature; levels above: tia, core, seq, macdor, and the pair's core_iq and macdor_iq |
| layout/ | Magic Tcl for the quad, trim bank and OTA, the GDS fix for rppd, and the snapshot script |
| rtl/ | the wake-up sequencer, its self-checking bench against a reference model, and its reset test |
| flow/ | configuration, SDC, grid and timing script of the sequencer's stock OpenROAD flow |
| bench/ | ngspice decks, one a bench; benches.toml and iq_benches.toml (blocks and benches of the single macro and of the pair); crossings.toml; iq_runs.toml (the pair's runs outside CI) |
| macdor/ | measurement code that the benches call after ngspice, the ring model, and the finger merge of extracted netlists |
| scripts/ | install, sequencer flow and routed netlist, trim and IQTRIM sweeps, IIP2 seeds, datasheet and run logging |
| signoff/ | the configurations, the locked limits (an unchanged copy) and the list of open items |
| doc/ | datasheet, a design note for each analog block and the model, design review, design failures, trim, crossings, costs and layout pictures |
| tests/ | tests of the measurement, model, netlist, flow-figure and datasheet code; their inputs are in tests/cases, planted faults in tests/faults |
