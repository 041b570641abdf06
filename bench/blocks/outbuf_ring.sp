* Output buffer driven by the ring
.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

* hold the ring's controls mid-range
vsup vdd 0 {vdd}
vpref vpref 0 {vdd/2}
vvi vi 0 0.9
vvp vp 0 {vdd/2}

* band code through the 1 kOhm output stage of the logic
vb5 drv5 0 {b5*vdd}
vb4 drv4 0 {b4*vdd}
vb3 drv3 0 {b3*vdd}
vb2 drv2 0 {b2*vdd}
vb1 drv1 0 {b1*vdd}
vb0 drv0 0 {b0*vdd}
rb5 drv5 band5 1k
rb4 drv4 band4 1k
rb3 drv3 band3 1k
rb2 drv2 band2 1k
rb1 drv1 band1 1k
rb0 drv0 band0 1k

* power-down held low by the logic
rpd pd 0 1k

* ring loaded as in rcc_pll, with the counter's clock input taken as 5 fF
xvco vi vp vpref pd band5 band4 band3 band2 band1 band0 ckv vdd 0 rcc_vco
xdiv2 ckv div_run ck2 run_ck vdd 0 rcc_div2
rrun vdd div_run 1k
cck2 ck2 0 5f
cw_ckv ckv 0 4f

* buffer at /1 into the pad load, REF running and not asked for
vref refsrc 0 pulse(0 {vdd} 3n 100p 100p {10n-100p} 20n)
rref refsrc ref 1k
rs1 outsel1 0 1k
rs0 outsel0 0 1k
rsr sel_ref 0 1k
ren vdd out_en 1k
xbuf ckv ref outsel1 outsel0 sel_ref out_en clkout ref_seld vdd 0 rcc_outbuf
cload clkout 0 200f
cack ref_seld 0 5f

* start the ring off balance and the dividers from a known state
.ic v(xvco.ring1p)=0.2 v(xvco.ring1n)=1.6 v(xbuf.q2)=0 v(xbuf.q4)=0 v(xbuf.en_ref)=0 v(xbuf.esc)=0
+ v(xdiv2.ck2)=0

.options method=trap
.control
set num_threads=1

* run the bands nearest 800 MHz at slow, tt and fast
setplot const
foreach band 4 12 24
  setplot const
  let code = $band
  let level = floor(code/32) % 2
  alterparam b5 = $&level
  let level = floor(code/16) % 2
  alterparam b4 = $&level
  let level = floor(code/8) % 2
  alterparam b3 = $&level
  let level = floor(code/4) % 2
  alterparam b2 = $&level
  let level = floor(code/2) % 2
  alterparam b1 = $&level
  let level = code % 2
  alterparam b0 = $&level
  reset
  echo "outbuf_ring: band $band running"
  tran 2p 60n 0 4p

  * time the shortest high and low of CKV, then of CLKOUT, over the last 30 ns
  wrdata ring.txt v(ckv) v(ref_seld) v(ref) v(vdd)
  shell python3 ../../../../bench/pulses.py ring.txt --prefix ckv_band$band --start 30e-9
  wrdata ring.txt v(clkout) v(ref_seld) v(ref) v(vdd)
  shell python3 ../../../../bench/pulses.py ring.txt --prefix clkout_band$band --start 30e-9
  destroy all
end
.endc
.end
