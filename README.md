# MACDOR

MACDOR is a duty-cycled 5.8 GHz direct-conversion downconverter macro for the receiver of a Doppler motion-sensing radar on IHP SG13G2. It wakes from power-down to a settled IF output in under 1 us, so the radar can sleep between chirps. A lumped Marchand balun turns the single-ended LO into two antiphase gate drives for a passive nMOS ring, and a 4-bit MOS-varactor bank on the balun's mid node trims its phase balance, which sets the LO leaking to the ring's IF nodes. The ring commutates the RF current into a two-stage fully differential transimpedance amplifier. A constant-gm reference biases the macro, and a SystemVerilog sequencer brings it up and asserts READY. A Python model of the ring, fed by block benches at the same corner and seed, judges IIP2 and is held to the transistors' conversion gain.

```
 LO ──► balun ──LOP/LON──► quad gates          TRIM[3:0] ──► trim_bank ──► balun mid node LOM
          │ GBP/GBN (gate returns)
          ▼
       lo_bias ◄── VGB, HOLD, bias_en
 RFP/RFN ──► quad ──IFQP/IFQN──► tia (ota + Rf, Cf, Cif, reset) ──► IFP/IFN
                                   ▲ IBIAS, VCM
 PD, CLK ──► macdor_seq ──bias_en, if_rst_n──► bias, lo_bias, tia   ──► READY
```

The sequencer raises bias_en as soon as PD falls, synchronises PD in two stages, holds the IF in reset for 8 clocks, releases it and raises READY 4 clocks later. READY therefore rises at most 15 clocks (469 ns at 32 MHz) after PD falls. The counts come from the core at its slowest corner: the bias, VCM and the supply current settle within 1 % in about 100 ns at ss, so 8 clocks hold twice that, and the IF, with the input common-mode loop released with it, settles well before READY.

## Results

The figures below come from the CI run described under Simulation cost (`signoff run` on each configuration, on a clean clone of commit ab96850), at tt (tt, 1.2 V, 27 C), ss (ss, 1.08 V, -40 C, wcs passives) and ff (ff, 1.32 V, 85 C, bcs passives), with the worst value and its corner. The quad, the trim bank and the OTA with its CMFB are simulated from their extracted layouts (capacitance only, parallel fingers merged); the balun, lo_bias, bias, the TIA's passives and the kit buffers are schematics with estimated wire loads. signoff labels such a mixed run "schematic" in its table. The sequencer runs in Icarus through d_cosim, except in the supply bench, which holds its routed netlist from the stock OpenROAD flow as kit cells at transistor level. The trim code is 8, chosen by `make trim-sweep` (doc/trim.rst). doc/datasheet.rst (`make datasheet`) has every row with its margin, and the curves.

| row | limit | tt | worst | bench |
|---|---|---|---|---|
| whole macro at typical: PD falls, READY rises, RF at LO + 10 MHz converts | >= 10 dB | 23.6 dB | tt only | macro |
| conversion gain, RF pins to IF pins, RF at LO + 10 MHz | >= 10 dB | 23.6 dB | 22.7 dB (ff) | macro |
| wake-up, PD falling to READY with the IF within 1 % | <= 1 us | 0.470 us | 0.470 us (ss) | wake |
| power-down current, larger of HOLD low and high | <= 2 uA | 0.008 uA | 0.265 uA (ff) | powerdown |
| active supply current, LO drive excluded | <= 2.6 mA | 1.71 mA | tt only | supply |
| LO-to-IF isolation, single-ended, 10 seeds a corner | >= 35 dB | 69.0 dB (worst seed) | 61.7 dB (ff, seed 1) | isolation |
| phase margin, differential loop | >= 55 deg | 91.0 deg | 85.6 deg (ss) | loop |
| phase margin, common-mode loop | >= 50 deg | 74.4 deg | 72.9 deg (ff) | loop |
| bias start-up from power-down, reference within 2 % | <= 0.3 us | 0.039 us | 0.049 us (ss) | startup |
| IIP2, 10 seeds a corner, model | >= 40 dBm | 23.3 dBm (seed 4) | 23.3 dBm (tt, seed 4), unmet | model_iip2 |
| model gain less the transistors' gain, magnitude | <= 1 dB | 0.05 dB | 0.10 dB (ss) | model_gain |
| sequencer bench and reset test failures | 0 | 0 | | seq_bench (Icarus) |
| sequencer setup slack, slow and fast Liberty, 5 % derate | >= 0 ns | 4.19 ns | 4.19 ns (slow) | seq_flow (stock flow) |
| sequencer hold slack, slow and fast Liberty, 5 % derate | >= 0 ns | 0.10 ns | 0.10 ns (fast) | seq_flow |
| sequencer route and DRC violations | 0 | 0 | | seq_flow |
| IIP2 (stretch) | >= 50 dBm | 23.3 dBm | 23.3 dBm (tt), unmet | model_iip2 |
| input-referred noise at 100 kHz (stretch) | <= 5 nV/rtHz | 13.2 | 13.9 (ff) | noise, an estimate from .noise in HOLD |

IIP2 misses its row at every corner (worst of ten seeds 23.3, 23.8 and 24.2 dBm at tt, ss and ff). The TIA turns the differential signal current into an IF-rate common-mode voltage on the ring's channels, through Rf and CMFB sense mismatch, and the ring turns that into a second-order product. Four recorded attempts on the TIA did not reach 40 dBm, and doc/model.rst has them with the analysis, the model's checks against two-tone transients and 300 seeds at tt (median 35.9 dBm, worst 21.6 dBm, `make seeds-iip2`). The row stays open in signoff/pending.

Rows of the project's own configuration, which hold the wake-up budget and the repairs of the design review:

| row | limit | tt | worst | bench |
|---|---|---|---|---|
| READY less the IF's last exit from the 1 % band | >= 60 ns | 81.0 ns | 81.0 ns (tt) | wake |
| PD falling to READY | <= 0.6 us | 0.470 us | 0.470 us (ss) | wake |
| bias_en to VCM, VGB and VDDA current within 1 % | <= 140 ns | 100 ns | 128 ns (ss) | wake |
| VDDA current that HOLD adds | <= 10 uA | 0.001 uA | 0.054 uA (ff) | lobias |
| VGB shift in HOLD | <= 10 mV | 0.002 mV | 0.105 mV (ff) | lobias |
| gate return time, GBP and GBN | <= 20 ns | 13.6 ns | 17.7 ns (ss) | lobias |
| balun phase 100 ns after TRIM 0000, 1111, 0000 | <= 0.1 deg | 0.002 deg | 0.003 deg (ff) | trim_step |
| active supply current at every corner (stretch, for the datasheet) | <= 2.6 mA | 1.71 mA | 2.70 mA (ff), unmet | supply |

The drawn blocks each pass their own configuration of kind analog (DRC with the kit's KLayout deck, LVS, extraction and one row on the block alone):

| block | area | row | tt | ss | ff |
|---|---|---|---|---|---|
| quad (signoff/quad.toml) | 514 um2 | Ron <= 35 ohm at tt | 33.7 ohm | | |
| trim_bank (signoff/trim_bank.toml) | 9555 um2 | smallest code step >= 0.5 LSB | 0.998 | 0.999 | 0.998 |
| ota (signoff/ota.toml) | 10638 um2 | differential phase margin >= 55 deg | 91.2 deg | 85.9 deg | 92.2 deg |

Four planted faults are caught, each a patch in tests/faults applied to a copy:

| fault | slip | caught by |
|---|---|---|
| quad_open_strap | a drain strap left out of the quad's layout | LVS of signoff/quad.toml |
| lo_bias_feed_polarity | the GBP feed switch gated by the wrong phase of HOLD | hold_current, 42.7 to 188 uA over the corners |
| tia_reference_net | the TIA's common-mode reference wired to VGB in the core | model_agreement, 5.7 to 11.3 dB over the corners, since the TIA's own bench wires it right |
| ready_one_bit | READY decoded from one state bit | sequencer_bench, 24 failures |

The loop bench also prints the OTA's own figures on the extracted OTA: DC gain 50.1 dB at tt and 47.8 dB at ff (target 50 dB), closed-loop bandwidth 53.7 MHz at tt and 56.6 MHz at ss (target 40 MHz at ss), and supply current 1.70 mA at tt and 2.69 mA at ff (target 1.9 mA). The misses at ff, the OTA's triode margin at two crossings (doc/crossings.rst) and the trim range are open items in signoff/pending.

## Simulation cost

CPU minutes of each bench at its slowest corner, and in all, from the run folders of one CI run on two cores (the time from each run's deck to its log, one ngspice thread a run, two runs at a time). doc/costs.rst has the step-control checks behind the macro and supply decks.

| bench | runs | slowest run, CPU minutes | all runs, CPU minutes | budget a run |
|---|---|---|---|---|
| macro | 3 | 4.00 (ss) | 11.8 | 10 |
| wake | 3 | 0.29 (ff) | 0.79 | 3 |
| supply | 3 | 2.69 (ss) | 6.31 | 2 |
| powerdown | 3 | 0.11 (tt) | 0.27 | 1 |
| loop | 3 | 0.01 (ss) | 0.03 | 1 |
| startup | 3 | 0.09 (ff) | 0.24 | 1 |
| noise | 3 | 0.01 (ss) | 0.03 | 1 |
| lobias (HOLD) | 3 | 0.13 (ff) | 0.35 | 1 |
| trim_step | 3 | 0.59 (ff) | 1.74 | |
| isolation | 30 | 0.59 (tt, seed 4) | 12.1 | 1 |
| model_gain | 3 | 1.02 (ff) | 2.94 | 5 |
| model_iip2 | 30 | 0.13 (ss, seed 10) | 3.05 | 1 |
| seq_bench | 1 | under 0.01 | under 0.01 | 0.5 |
| seq_flow (stock flow, timing at two corners, the kit's DRC) | 1 | 1.50 | 1.50 | 8 |
| drawn blocks, DRC, LVS, extraction and their rows | 3 configurations | | about 1 | 3 |
| planted faults (four) | 4 | tia_reference_net 3.2 (three model_gain runs) | 3.5 | 25 in all |

The whole of CI (install, build with the sequencer's flow, layout and extraction, tests and the four sign-off runs), run by `bash .ci/run` on a clean clone of commit ab96850 with an empty HOME and pinned to two of this machine's 8 cores with taskset, took 27.0 minutes of wall time and 48.4 CPU minutes. Against the budget, the supply bench runs at every corner for the datasheet where one run was planned, and its run at ss (2.69 CPU minutes) is over its 2-minute share since it holds the routed sequencer with its clock tree and buffers. The macro's run at ss took 4.0 minutes of wall time with two runs sharing two cores.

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
| `make iip2-check` | two-tone IIP2 of the core's transistors at tt, without mismatch and over ten seeds, written to doc/iip2_check.csv |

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
| spice/ | one block a file: balun, trim_bank, quad, lo_bias, ota, bias; levels above: tia, core, seq, macdor |
| layout/ | Magic Tcl for the quad, trim bank and OTA, the GDS fix for rppd, and the snapshot script |
| rtl/ | the wake-up sequencer, its self-checking bench against a reference model, and its reset test |
| flow/ | configuration, SDC, grid and timing script of the sequencer's stock OpenROAD flow |
| bench/ | ngspice decks, one a bench; benches.toml (blocks and benches shared by the configurations); crossings.toml |
| macdor/ | measurement code that the benches call after ngspice, the ring model, and the finger merge of extracted netlists |
| scripts/ | install, sequencer flow and routed netlist, trim sweep, IIP2 seeds, datasheet and run logging |
| signoff/ | the configurations, the locked limits (an unchanged copy) and the list of open items |
| doc/ | datasheet, a design note for each analog block and the model, design review, design failures, trim, crossings, costs and layout pictures |
| tests/ | tests of the measurement, model, netlist, flow-figure and datasheet code; their inputs are in tests/cases, planted faults in tests/faults |
