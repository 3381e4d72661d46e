sense step across a 0.25 V line and an RC output, 10 kOhm into 1 pF
* The drive switches where sense crosses the line (0.75 ns into its 1 ns edge), so out
* crosses half of 1.2 V 10 ns times ln 2 later.
.param falling=1
Vline line 0 0.25
Vsense sense 0 PWL(0 {falling ? 0.28 : 0.22} 100n {falling ? 0.28 : 0.22} 101n {falling ? 0.24 : 0.26})
Vdrive drive 0 PWL(0 {falling ? 1.2 : 0} 100.74n {falling ? 1.2 : 0} 100.76n {falling ? 0 : 1.2})
Rout drive out 10k
Cout out 0 1p
Vrail vdd 0 1.2

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 300n
wrdata rc_step.dat v(sense) v(line) v(out) v(vdd)
.endc
.end
