* Output select with a stopped ring
.param stop_high=1
.param per=1.25n
.param tstop={12*per + per*(1 - 0.5*stop_high)}

* run the oscillator at 800 MHz, then stop it high or low mid-phase
vrun run 0 pulse(0 {vdd} {per/4} 100p 100p {per/2-100p} {per})
bclk src 0 v = time < {tstop} ? v(run) : {stop_high*vdd}
rclk src ck 1k
vref refsrc 0 pulse(0 {vdd} 3n 100p 100p {10n-100p} 20n)
rref refsrc ref 1k
cref ref 0 8f

* ask for REF 0.5 ns after the REF edge at 23 ns
vsel selsrc 0 pwl(0 0 23.5n 0 23.6n {vdd})
rsel selsrc sel_ref 1k

* hold the controls as the logic does, /1
rs1 outsel1 0 1k
rs0 outsel0 0 1k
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

* stop the ring high, then low
setplot const
let index = 0
foreach case high low
  setplot const
  let level = 1 - index
  alterparam stop_high = $&level
  reset
  echo "escape with the ring stopped $case: running"
  tran 2p 130n 0 10p
  wrdata escape.txt v(clkout) v(ref_seld) v(ref) v(vdd)
  shell python3 ../../../../bench/pulses.py escape.txt --prefix escape_$case --start 10e-9 --request 23.05e-9
  destroy all
  setplot const
  let index = index + 1
end
.endc
.end
