* spurt_ls delay from a standard-cell driver

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* controller-side driver
vsrc src 0 pulse(0 {vddl} 2n 0.5n 0.5n 20n 40n)
rsrc src a 1k
xdrv in a vddl 0 sg13g2_buf_1

* shifter loaded by a transmission-gate pair of gates
xdut in out outb vddl vdda 0 spurt_ls
cout out 0 15f
coutb outb 0 15f

.tran 20p 45n
.meas tran t_in_r when v(in)='vddl/2' rise=1
.meas tran t_out_r when v(out)='vdd/2' rise=1
.meas tran t_in_f when v(in)='vddl/2' fall=1
.meas tran t_out_f when v(out)='vdd/2' fall=1
.meas tran idd_static avg i(vdda) from=15n to=20n
.meas tran rise_ns param='(t_out_r - t_in_r) * 1e9'
.meas tran fall_ns param='(t_out_f - t_in_f) * 1e9'
.meas tran leak_na param='abs(idd_static) * 1e9'
.end
