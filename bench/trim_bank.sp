MACDOR trim bank: LOM capacitance at 5.8 GHz over the 16 codes

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0

* LO DRIVE
* LOM held at 0 V, as the balun's mid node sits, with a unit AC drive
vlo lom 0 dc 0 ac 1

* DEVICE UNDER TEST
xtrim lom trim0 trim1 trim2 trim3 vdda 0 trim_bank

.control
save vdda vlo#branch

* CODE SWEEP
* Results live in the constant plot. Each AC plot is destroyed before the next code,
* so a failed analysis leaves no current to be read twice.
let cap = vector(16)
let high = 0
let code = 0
op
let high[0] = v(vdda)
while code < 16
  destroy all
  alter vtrim0 dc = high*(code - 2*floor(code/2))
  alter vtrim1 dc = high*(floor(code/2) - 2*floor(code/4))
  alter vtrim2 dc = high*(floor(code/4) - 2*floor(code/8))
  alter vtrim3 dc = high*floor(code/8)
  ac lin 1 5.8g 5.8g
  let cap[code] = real(imag(-i(vlo))/(2*pi*frequency))
  let code = code + 1
end

* FIGURES
* A higher code lowers the capacitance, so each step is C(k) - C(k+1)
let step = cap[0,14] - cap[1,15]
let cap_code0_ff = 1e15*cap[0]
let cap_code15_ff = 1e15*cap[15]
let lsb_ff = (cap_code0_ff - cap_code15_ff)/15
let min_step_lsb = 1e15*vecmin(step)/lsb_ff
print cap_code0_ff cap_code15_ff lsb_ff min_step_lsb
.endc
.end
