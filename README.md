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

RESULTS_TABLE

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
