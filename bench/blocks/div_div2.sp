* Divide-by-two speed, power and input load
.param fin=800e6
.param per={1/fin}
.param edge={min(100p, per/6)}

* feed the clock through the source impedance
vclk src 0 pulse(0 {vdd} {per/4} {edge} {edge} {per/2-edge} {per})
rclk src ck 1k

* let it run as the logic does
vrun runsrc 0 {vdd}
rrun runsrc div_run 1k

* power the divider on its own supply
vdiv vdd_div 0 {vdd}
xdiv ck div_run ckout run_ck vdd_div 0 rcc_div2

* load it with the counter, code 000
vsup vdd 0 {vdd}
rn2 n2 0 1k
rn1 n1 0 1k
rn0 n0 0 1k
xcount ckout run_ck n2 n1 n0 divout vdd 0 rcc_count
cdivout divout 0 15f

.options method=trap noinit
.control
set num_threads=1

* Keep loop state in the const plot, because every tran opens a new current plot.
setplot const
let settle = 16

* measure power and input load at 800 MHz
let f = 800e6
let per = 1/f
let ts = per/200
let tstop = (settle + 33)*per
alterparam fin = $&f
reset
tran $&ts $&tstop 0 $&ts
linearize v(src) v(vdd_div) i(vclk) i(vdiv)
let vs = mean(v(vdd_div))
let inwin = (time ge settle*per)*(time lt (settle + 32)*per)
let win = mean(inwin)
let p_uw = -mean(i(vdiv)*inwin)/win*vs*1e6
let cin_ff = mean(abs(i(vclk))*inwin)/win/(2*vs*f)*1e15
echo "div2_power_800mhz_uw = $&p_uw"
echo "div2_cin_ff = $&cin_ff"
destroy all

* check 200 MHz and 1.5 GHz, then bisect for the highest clock
setplot const
let lo = 800e6
let hi = 8e9
let ok200 = 0
let ok1500 = 0
let k = 0
while k < 10
  let f = (k eq 0)*200e6 + (k eq 1)*1.5e9 + (k gt 1)*(lo + hi)/2
  let per = 1/f
  let ts = per/40
  let tstop = (settle + 33)*per
  alterparam fin = $&f
  reset
  tran $&ts $&tstop 0 $&ts
  linearize v(ckout) v(vdd_div)
  let vs = mean(v(vdd_div))
  let inwin = (time ge settle*per)*(time lt (settle + 32)*per)
  let high = v(ckout) gt vs/2
  let n = length(high)
  let rises = (high[1,n-1] - high[0,n-2]) gt 0
  let nrise = mean(rises*inwin[1,n-1])*(n-1)
  let vmax = vecmax(v(ckout)*inwin)
  let vmin = vecmin(v(ckout)*inwin + vs*(1 - inwin))
  let good = (abs(nrise - 16) lt 0.5)*(vmax gt 0.9*vs)*(vmin lt 0.1*vs)
  if good
    echo "div2 halves $&f Hz"
  else
    echo "div2 misses at $&f Hz: $&nrise edges in 32 cycles, swing $&vmin to $&vmax V"
  end
  set passed = $&good
  setplot const
  let good = $passed
  if k eq 0
    let ok200 = good
  end
  if k eq 1
    let ok1500 = good
  end
  if k gt 1
    if good
      let lo = f
    else
      let hi = f
    end
  end
  destroy all
  let k = k + 1
end
let fmax_mhz = lo/1e6
echo "div2_ok_200mhz = $&ok200"
echo "div2_ok_1500mhz = $&ok1500"
echo "div2_fmax_mhz = $&fmax_mhz"
.endc
.end
