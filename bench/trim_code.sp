* Phase trim code tied in every bench. Mid code 1000 until the trim sweep chooses one.
.param trim_code=8
vtrim3 trim3 0 {vdd*floor(trim_code/8)}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
