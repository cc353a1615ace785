# MACDOR

MACDOR is a duty-cycled 5.8 GHz direct-conversion downconverter macro for the receiver of a Doppler motion-sensing radar on IHP SG13G2. It wakes from power-down to a settled IF output in under 1 us, so the radar can sleep between chirps. A lumped Marchand balun turns the single-ended LO into two antiphase gate drives for a passive nMOS ring, and a 4-bit MOS-varactor bank on the balun's mid node trims its phase balance, which sets the LO leaking to the ring's IF nodes. The ring commutates the RF current into a two-stage fully differential transimpedance amplifier. A constant-gm reference biases the macro, and a SystemVerilog sequencer brings it up and asserts READY.

```
 LO ──► balun ──LOP/LON──► quad gates          TRIM[3:0] ──► trim_bank ──► balun mid node LOM
          │ GBP/GBN (gate returns)
          ▼
       lo_bias ◄── VGB, HOLD, bias_en
 RFP/RFN ──► quad ──IFQP/IFQN──► tia (ota + Rf, Cf, Cif, reset) ──► IFP/IFN
                                   ▲ IBIAS, VCM
 PD, CLK ──► macdor_seq ──bias_en, if_rst_n──► bias, lo_bias, tia   ──► READY
```

## Results

Every figure below is from the schematic, with the sequencer in Icarus through d_cosim (macro) or as its kit-cell netlist at transistor level (wake, powerdown, supply). None is from an extracted layout yet, since the core is not drawn. The run was `signoff run signoff/macdor.toml`, as CI runs it, at tt (tt, 1.2 V, 27 C), ss (ss, 1.08 V, -40 C, wcs passives) and ff (ff, 1.32 V, 85 C, bcs passives), and the worst value is given with its corner. The trim code is tied at 1000.

| row | limit | tt | worst | bench |
|---|---|---|---|---|
| conversion gain, RF pins to IF pins, RF at LO + 10 MHz | >= 10 dB | 24.0 dB | 22.9 dB (ff) | macro |
| wake-up, PD falling to READY with the IF within 1 % | <= 1 us | 0.867 us | 0.867 us (ss) | wake |
| READY less the IF's last exit from the 1 % band | >= 0 ns | 270 ns | 270 ns (tt) | wake |
| power-down current, larger of HOLD low and high | <= 2 uA | 0.009 uA | 0.31 uA (ff) | powerdown |
| active supply current, LO drive excluded | <= 2.6 mA | 1.67 mA | tt only | supply |
| LO-to-IF isolation, single-ended, 10 seeds a corner | >= 35 dB | 67.7 dB (worst seed) | 60.3 dB (ff, seed 1) | isolation |
| phase margin, differential loop | >= 55 deg | 91.3 deg | 86.0 deg (ss) | loop |
| phase margin, common-mode loop | >= 50 deg | 75.1 deg | 73.6 deg (ff) | loop |
| bias start-up from power-down | <= 0.3 us | 0.142 us | 0.160 us (ss) | startup |
| sequencer bench and reset test failures | 0 | 0 | | seq_bench (Icarus) |
| input-referred noise at 100 kHz (stretch) | <= 5 nV/rtHz | 13.2 | 13.9 (ff) | noise, an estimate from .noise in HOLD |
| IIP2, model agreement, sequencer slack and routing | | | not built yet | signoff/pending |

The loop bench also prints, in `signoff sim signoff/macdor.toml loop` at each corner, the OTA's own figures: DC gain 50.1 dB at tt and 47.8 dB at ff (target 50 dB), closed-loop bandwidth 50.6 MHz at tt and 53.5 MHz at ss (target 40 MHz at ss), and OTA current 1.67 mA at tt and 2.63 mA at ff (target 1.9 mA). The two misses at ff are open items.

## Set-up and use

On a fresh machine with the tools listed below, these two commands do all of the set-up:

    make typ     # installs the Python packages, builds the sequencer, runs the whole macro at typical
    make test    # measurement tests and the sequencer's Icarus benches

Other targets:

| target | what it runs |
|---|---|
| `make wake CORNER=ss` | PD falls, the sequencer runs, READY rises, at one corner |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make build` | the sequencer's Icarus model and its kit-cell netlist in build/seq |

`make trim-sweep`, `make layout`, `make model` and `make datasheet` are not built yet; signoff/pending lists them.

## Tools

The project needs `signoff`, the tested sign-off command of this machine (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and Python 3 with numpy and pytest (installed by `scripts/install.sh`).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file: balun, trim_bank, quad, lo_bias, ota, bias; levels above: tia, core, seq, macdor |
| rtl/ | the wake-up sequencer, its self-checking bench and its reset test |
| bench/ | ngspice decks, one a bench |
| macdor/ | measurement code that the benches call after ngspice |
| signoff/ | the configuration, the locked limits (an unchanged copy) and the list of open items |
| doc/ | design review and design failures |
| tests/ | tests of the measurement code; their inputs are in tests/cases |
