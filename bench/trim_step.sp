MACDOR trim step: balun phase before and after TRIM steps 0000, 1111, 0000 with the LO running
.include lo_path.sp

* TRIM
* Every bit rises at 30 ns and falls at 130 ns, with 100 ps edges
vtrim trimall 0 pwl(0 0 30n 0 30.1n {vdd} 130n {vdd} 130.1n 0)
rtrim0 trimall trim0 100
rtrim1 trimall trim1 100
rtrim2 trimall trim2 100
rtrim3 trimall trim3 100

.control
save v(lop) v(lon) v(lom)
tran 10p 230n 0 4p
rusage time tranpoints
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata trim_step.txt v(lop) v(lon) v(lom)
.endc
.end
