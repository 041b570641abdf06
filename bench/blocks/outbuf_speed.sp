* Output buffer highest clock
.param fin=800e6
.param per={1/fin}
.param edge={min(100p, per/6)}
.param sel1=0 sel0=0

* feed the oscillator and reference through the source impedance
vclk src 0 pulse(0 {vdd} {per/4} {edge} {edge} {per/2-edge} {per})
rclk src ck 1k
vref refsrc 0 pulse(0 {vdd} 3n 100p 100p {10n-100p} 20n)
rref refsrc ref 1k

* hold the controls as the logic does
vs1 c1 0 {sel1*vdd}
vs0 c0 0 {sel0*vdd}
vsup vdd 0 {vdd}
rs1 c1 outsel1 1k
rs0 c0 outsel0 1k
rsr sel_ref 0 1k
ren vdd out_en 1k

* drive the pad load
xbuf ck ref outsel1 outsel0 sel_ref out_en clkout ref_seld vdd 0 rcc_outbuf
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

* check 1.1 GHz, then bisect for the highest clock that every divide passes
let lo = 400e6
let hi = 8e9
let ok1100 = 0
let k = 0
while k < 9
  let f = (k eq 0)*1.1e9 + (k gt 0)*(lo + hi)/2
  let per = 1/f
  let ts = per/100
  let tstop = (settle + 33)*per
  let nbad = 0
  alterparam fin = $&f
  foreach ratio 1 2 4
    setplot const
    let divide = $ratio
    let m1 = divide eq 4
    let m0 = divide eq 2
    alterparam sel1 = $&m1
    alterparam sel0 = $&m0
    reset
    tran $&ts $&tstop 0 $&ts
    linearize v(clkout) v(vdd)
    let vs = mean(v(vdd))
    let inwin = (time ge settle*per)*(time lt (settle + 32)*per)
    let high = v(clkout) gt vs/2
    let n = length(high)
    let rises = (high[1,n-1] - high[0,n-2]) gt 0
    let nrise = mean(rises*inwin[1,n-1])*(n-1)
    let vmax = vecmax(v(clkout)*inwin)
    let vmin = vecmin(v(clkout)*inwin + vs*(1 - inwin))
    let good = (abs(nrise - 32/divide) lt 0.5)*(vmax gt 0.9*vs)*(vmin lt 0.1*vs)
    if good eq 0
      echo "  divide by $ratio at $&f Hz: $&nrise edges, swing $&vmin to $&vmax V"
    end
    set passed = $&good
    setplot const
    let nbad = nbad + ($passed eq 0)
    destroy all
  end
  if nbad eq 0
    echo "outbuf passes every divide at $&f Hz"
  else
    echo "outbuf misses at $&f Hz"
  end
  if k eq 0
    let ok1100 = nbad eq 0
  else
    if nbad eq 0
      let lo = f
    else
      let hi = f
    end
  end
  let k = k + 1
end
let fmax_mhz = lo/1e6
echo "outbuf_ok_1100mhz = $&ok1100"
echo "outbuf_fmax_mhz = $&fmax_mhz"
.endc
.end
