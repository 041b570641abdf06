* Counter speed, codes and power
.param fin=750e6
.param per={1/fin}
.param edge={min(100p, per/6)}
.param bit2=0 bit1=0 bit0=0

* feed the clock through the source impedance
vclk src 0 pulse(0 {vdd} {per/4} {edge} {edge} {per/2-edge} {per})
rclk src ck 1k

* hold the code as the logic does
vn2 c2 0 {bit2*vdd}
vn1 c1 0 {bit1*vdd}
vn0 c0 0 {bit0*vdd}
rn2 c2 n2 1k
rn1 c1 n1 1k
rn0 c0 n0 1k

* let it run, and load the output as the PFD and logic do
vsup vdd 0 {vdd}
rrun vdd run 1k
xcount ck run n2 n1 n0 divout vdd 0 rcc_count
cdivout divout 0 15f

.options method=trap noinit
.control
set num_threads=1

* Keep loop state in the const plot, because every tran opens a new current plot.
setplot const
let settle = 16

* measure power and pulse width at 400 MHz with code 000
let f = 400e6
let per = 1/f
let ts = per/200
let tstop = (settle + 33)*per
alterparam fin = $&f
reset
tran $&ts $&tstop 0 $&ts
linearize v(divout) v(vdd) i(vsup)
let vs = mean(v(vdd))
let inwin = (time ge settle*per)*(time lt (settle + 32)*per)
let win = mean(inwin)
let p_uw = -mean(i(vsup)*inwin)/win*vs*1e6
let hi = v(divout) gt vs/2
let width_ps = mean(hi*inwin)/win*8*per*1e12
echo "count_power_400mhz_uw = $&p_uw"
echo "divout_width_400mhz_ps = $&width_ps"
destroy all

* check 100 and 750 MHz, then bisect for the highest clock that every code divides
* A pass needs four output periods of exactly NHALF clock cycles and a full swing.
setplot const
let lo = 300e6
let hi = 3e9
let ok100 = 0
let ok750 = 0
let k = 0
while k < 9
  let f = (k eq 0)*100e6 + (k eq 1)*750e6 + (k gt 1)*(lo + hi)/2
  let per = 1/f
  let ts = per/40
  let nbad = 0
  alterparam fin = $&f
  foreach code 4 5 6 7 8
    setplot const
    let nh = $code
    let b2 = nh lt 8
    let b1 = (nh eq 6) + (nh eq 7)
    let b0 = (nh eq 5) + (nh eq 7)
    let tstop = (settle + 4*nh + 1)*per
    alterparam bit2 = $&b2
    alterparam bit1 = $&b1
    alterparam bit0 = $&b0
    reset
    tran $&ts $&tstop 0 $&ts
    linearize v(divout) v(vdd)
    let vs = mean(v(vdd))
    let inwin = (time ge settle*per)*(time lt (settle + 4*nh)*per)
    let high = v(divout) gt vs/2
    let n = length(high)
    let rises = (high[1,n-1] - high[0,n-2]) gt 0
    let nrise = mean(rises*inwin[1,n-1])*(n-1)
    let crossing = rises*time[1,n-1]*inwin[1,n-1]
    let tfirst = vecmin(crossing + 1*(crossing eq 0))
    let tlast = vecmax(crossing)
    let cycles = (tlast - tfirst)/(3*per)
    let vmax = vecmax(v(divout)*inwin)
    let vmin = vecmin(v(divout)*inwin + vs*(1 - inwin))
    if (abs(nrise - 4) gt 0.5) | (abs(cycles - nh) gt 0.1) | (vmax lt 0.9*vs) | (vmin gt 0.1*vs)
      echo "  code $code at $&f Hz: $&nrise edges, $&cycles clocks a period, swing $&vmin to $&vmax V"
      setplot const
      let nbad = nbad + 1
    end
    destroy all
  end
  setplot const
  if nbad eq 0
    echo "count divides every code at $&f Hz"
  else
    echo "count misses at $&f Hz"
  end
  if k eq 0
    let ok100 = nbad eq 0
  end
  if k eq 1
    let ok750 = nbad eq 0
  end
  if k gt 1
    if nbad eq 0
      let lo = f
    else
      let hi = f
    end
  end
  let k = k + 1
end
let fmax_mhz = lo/1e6
echo "count_ok_100mhz = $&ok100"
echo "count_ok_750mhz = $&ok750"
echo "count_fmax_mhz = $&fmax_mhz"
.endc
.end
