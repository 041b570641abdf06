* Cost of the oscillator and divider chain
vdd VDD 0 {vdd}
vvi VI 0 0.9
vpref VPREF 0 {vdd/2}

* band 20 and modulus 8 through the logic's output resistance
vhi s_hi 0 {vdd}
vlo s_lo 0 0
rb5 s_lo BAND5 1k
rb4 s_hi BAND4 1k
rb3 s_lo BAND3 1k
rb2 s_hi BAND2 1k
rb1 s_lo BAND1 1k
rb0 s_lo BAND0 1k
rn2 s_lo NHALF2 1k
rn1 s_lo NHALF1 1k
rn0 s_lo NHALF0 1k
rpd s_lo PD 1k

xvco VI VPREF VPREF PD BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 CKV VDD 0 rcc_vco
xdiv2 CKV CK2 VDD 0 rcc_div2
xcount CK2 NHALF2 NHALF1 NHALF0 DIVCLK VDD 0 rcc_count
cckv CKV 0 4f
cdivclk DIVCLK 0 13f

.options method=trap
.control
set num_threads=1
tran 10p 200n 0 25p
meas tran t_first when v(ckv)={vdd/2} rise=20
meas tran t_last when v(ckv)={vdd/2} rise=120
let f_ckv_mhz = 100/(t_last - t_first)/1e6
print f_ckv_mhz
rusage tranpoints trantime
.endc
.end
