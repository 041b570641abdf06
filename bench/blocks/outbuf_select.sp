* Output select between the ring and REF, both directions
.param fin=800e6
.param per={1/fin}
.param sel1=0 sel0=0

* feed the oscillator and reference through the source impedance
vclk src 0 pulse(0 {vdd} {per/4} 100p 100p {per/2-100p} {per})
rclk src ck 1k
vref refsrc 0 pulse(0 {vdd} 3n 100p 100p {10n-100p} 20n)
rref refsrc ref 1k
cref ref 0 8f

* ask for REF 0.5 ns after the REF edge at 43 ns and release it after the edge at 123 ns
vsel selsrc 0 pwl(0 0 43.5n 0 43.6n {vdd} 123.5n {vdd} 123.6n 0)
rsel selsrc sel_ref 1k

* hold the controls as the logic does
vs1 c1 0 {sel1*vdd}
vs0 c0 0 {sel0*vdd}
rs1 c1 outsel1 1k
rs0 c0 outsel0 1k
ren vdd out_en 1k

* drive the pad load, REF_SELD loaded as by the logic
vsup vdd 0 {vdd}
xbuf ck ref outsel1 outsel0 sel_ref out_en clkout ref_seld vdd 0 rcc_outbuf
cload clkout 0 200f
cack ref_seld 0 5f

* start the dividers and the select from a known state to help the operating point
.ic v(xbuf.q2)=0 v(xbuf.q4)=0 v(xbuf.en_ref)=0 v(xbuf.esc)=0

.options method=trap noinit
.control
set num_threads=1

* run 800 MHz at /1 and 400 MHz at /4
setplot const
let index = 0
foreach case full800 quarter400
  setplot const
  let f = 800e6 - 400e6*index
  let m1 = index
  alterparam fin = $&f
  alterparam sel1 = $&m1
  alterparam sel0 = 0
  reset
  echo "select $case: running"
  tran 2p 190n 0 10p
  wrdata select.txt v(clkout) v(ref_seld) v(ref) v(vdd)
  shell python3 ../../../../bench/pulses.py select.txt --prefix select_$case --start 20e-9 --steady 20e-9 43e-9 --request 43.05e-9 123.05e-9
  destroy all
  setplot const
  let index = index + 1
end
.endc
.end
