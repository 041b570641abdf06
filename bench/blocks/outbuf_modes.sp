* Output buffer modes, edges and power
.param fin=800e6
.param per={1/fin}
.param edge=100p
.param sel1=0 sel0=0 selref=0 en=1

* feed the oscillator and reference through the source impedance
vclk src 0 pulse(0 {vdd} {per/4} {edge} {edge} {per/2-edge} {per})
rclk src ck 1k
vref refsrc 0 pulse(0 {vdd} 3n 100p 100p {10n-100p} 20n)
rref refsrc ref 1k

* hold the controls as the logic does
vs1 c1 0 {sel1*vdd}
vs0 c0 0 {sel0*vdd}
vsr cr 0 {selref*vdd}
ven ce 0 {en*vdd}
rs1 c1 outsel1 1k
rs0 c0 outsel0 1k
rsr cr sel_ref 1k
ren ce out_en 1k

* power the buffer on its own supply, into the pad load
vbuf vdd_buf 0 {vdd}
xbuf ck ref outsel1 outsel0 sel_ref out_en clkout ref_seld vdd_buf 0 rcc_outbuf
cload clkout 0 200f
cack ref_seld 0 5f

* start both dividers from a known phase to help the operating point
.ic v(xbuf.q2)=0 v(xbuf.q4)=0 v(xbuf.en_ref)=0 v(xbuf.esc)=0

.options method=trap noinit
.control
set num_threads=1

* Keep loop state in the const plot, because every tran opens a new current plot.
setplot const
let settle = 16
let f = 800e6
let per = 1/f
let worst_edge = 0
let bad = 0
alterparam fin = $&f

* run every mode at 800 MHz, REF over four reference cycles once the select has moved
let index = -1
foreach mode full half quarter code11 ref off
  setplot const
  let index = index + 1
  let m1 = (index eq 2) + (index eq 3)
  let m0 = (index eq 1) + (index eq 3)
  let mb = index eq 4
  let me = index ne 5
  let ratio = 1 + (index eq 1) + 3*(index eq 2) + 3*(index eq 3) + 15*(index eq 4) - (index eq 5)
  let cycles = 32 + 32*(mb eq 1)
  let tstart = settle*per + 3e-9*(mb eq 1)
  let tstop = tstart + cycles*per + per
  let ts = 1e-12

  * Cap the internal step at 4 ps, because a 1 ps cap stalls on the clock breakpoints.
  let tmax = 4e-12
  alterparam sel1 = $&m1
  alterparam sel0 = $&m0
  alterparam selref = $&mb
  alterparam en = $&me
  reset
  tran $&ts $&tstop 0 $&tmax
  linearize v(clkout) v(src) v(vdd_buf) v(ref_seld) v(ref) i(vclk) i(vbuf)
  let vs = mean(v(vdd_buf))
  let inwin = (time ge tstart)*(time lt tstart + cycles*per)
  let win = mean(inwin)
  let high = v(clkout) gt vs/2
  let n = length(high)
  let rises = (high[1,n-1] - high[0,n-2]) gt 0
  let nrise = mean(rises*inwin[1,n-1])*(n-1)
  let duty = mean(high*inwin)/win
  let slope = v(clkout)[1,n-1] - v(clkout)[0,n-2]
  let mid = (v(clkout)[0,n-2] gt 0.2*vs)*(v(clkout)[0,n-2] lt 0.8*vs)*inwin[0,n-2]
  let rise_ps = mean(mid*(slope gt 0))*(n-1)*ts*1e12/(nrise + (nrise eq 0))
  let fall_ps = mean(mid*(slope lt 0))*(n-1)*ts*1e12/(nrise + (nrise eq 0))
  let vmax = vecmax(v(clkout)*inwin)
  let p_uw = -mean(i(vbuf)*inwin)/win*vs*1e6
  let cin_ff = mean(abs(i(vclk))*inwin)/win/(2*vs*f)*1e15
  let expect = 0
  if ratio gt 0
    let expect = cycles/ratio
  end
  let good = (abs(nrise - expect) lt 0.5)
  if ratio eq 0
    let good = vmax lt 0.1*vs
  end
  echo "outbuf $mode: $&nrise rising edges of $&expect, rise $&rise_ps ps, fall $&fall_ps ps, duty $&duty, $&p_uw uW"
  if index eq 0
    echo "outbuf_power_800mhz_uw = $&p_uw"
    echo "outbuf_cin_ff = $&cin_ff"
    let duty_pct = duty*100
    echo "outbuf_duty_full_pct = $&duty_pct"

    * time the shortest high and low at /1
    wrdata modes.txt v(clkout) v(ref_seld) v(ref) v(vdd_buf)
    shell python3 ../../../../bench/pulses.py modes.txt --prefix outbuf_full --start $&tstart
  end
  set passed = $&good
  set edge_worst = $&rise_ps
  set edge_other = $&fall_ps
  setplot const
  if $passed eq 0
    let bad = bad + 1
  end
  if index ne 5
    let edge_max = ($edge_worst + $edge_other + abs($edge_worst - $edge_other))/2
    let worst_edge = (worst_edge + edge_max + abs(worst_edge - edge_max))/2
  end
  destroy all
end
echo "outbuf_modes_wrong = $&bad"
echo "outbuf_edge_max_ps = $&worst_edge"
.endc
.end
