* PFD and pumps, charge against phase offset
.options method=trap
.csparam vdd_v={vdd}
.param step=100p points=21
.csparam points_v={points}

* supplies
vpfd vpfd 0 {vdd}
vcpp vcpp 0 {vdd}
vcpi vcpi 0 {vdd}
vhi hi 0 {vdd}

* reference from the pad through 1 kOhm, edge k at 25 ns + k*20 ns
vrefs refs 0 pulse(0 {vdd} 25n 100p 100p 9.9n 20n)
rref refs ref 1k

* The feedback period is one step shorter, so from the second edge on the
* offset walks from +(points-1)/2 steps down to -(points-1)/2 steps.
vfbs fbs 0 pulse({vdd} 0 {25n + step*(points+1)/2} 50p 50p 9.95n {20n - step})
xfbp fb fbs hi hi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn fb fbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Enable the loop at 2 ns, well before the first edge, so the operating
* point starts with both flops in reset.
vens ens 0 pwl(0 0 2n 0 2.1n {vdd})
ren ens en 1k

xpfd ref fb en up upb dn dnb ldnear ldfar vpfd 0 rcc_pfd
cnear ldnear 0 10f
cfar ldfar 0 10f
cwu up 0 2f
cwub upb 0 2f
cwd dn 0 2f
cwdb dnb 0 2f

* pumps at code 8, outputs held at 0.9 V through ammeters
ibp vcpp ibp 10u
ibi vcpi ibi 10u
xcpp up upb dn dnb hi 0 0 0 ibp outp vcpp 0 rcc_cp_prop
xcpi up upb dn dnb hi 0 0 0 ibi outi vcpi 0 rcc_cp_int
vmp outp 0 0.9
vmi outi 0 0.9

.control
set num_threads=1
let half = vdd_v/2
let n = points_v
let offset = vector(2*n)
let qprop = vector(2*n)
let qint = vector(2*n)

* A failed meas keeps its old value, and the runner stops on the word failed
* in the log, so a stale value is never reported.

* run the coarse sweep, then a fine one around zero
let run = 0
while run < 2
  if run = 1
    alterparam step=10p
    reset
    echo fine sweep, 10 ps steps
  else
    echo coarse sweep, 100 ps steps
  end
  let stop = 25e-9 + 20e-9*(n + 1)
  tran 2p $&stop 0 10p
  let k = 0
  while k < n
    let edge = k + 2
    meas tran tref when v(ref)=$&half rise=$&edge
    meas tran tfb when v(fb)=$&half rise=$&edge
    let from = tref - 10e-9
    let to = tref + 10e-9
    meas tran qp integ i(vmp) from=$&from to=$&to
    meas tran qi integ i(vmi) from=$&from to=$&to
    let j = run*n + k
    let offset[j] = (tfb - tref)*1e12
    let qprop[j] = qp*1e15
    let qint[j] = qi*1e15
    let k = k + 1
  end
  let run = run + 1
end

* table, offset in ps (positive when REF leads) and charge in fC
let index = 0
while index < 2*n
  let o = offset[index]
  let a = qprop[index]
  let b = qint[index]
  echo point $&index offset_ps $&o q_prop_fc $&a q_int_fc $&b
  let index = index + 1
end

* straight-line fits, coarse points for gain and linearity, fine for zero
let last = n - 1
let first = n
let end = 2*n - 1
let v_prop = qprop
let v_int = qint
foreach pump prop int
  let series = v_$pump
  let x = offset[0,$&last]
  let y = series[0,$&last]
  let dx = x - mean(x)
  let gain = mean(dx*(y - mean(y)))/mean(dx*dx)
  let fit = mean(y) + gain*dx
  let worst = 100*vecmax(abs(y - fit))/(gain*1000)
  let xf = offset[$&first,$&end]
  let yf = series[$&first,$&end]
  let dxf = xf - mean(xf)
  let gainf = mean(dxf*(yf - mean(yf)))/mean(dxf*dxf)
  let zero = mean(xf) - mean(yf)/gainf
  let ratio = gainf/gain
  let steps = 0
  let i = 1
  while i < n
    if y[i] >= y[i-1]
      let steps = steps + 1
    end
    if yf[i] >= yf[i-1]
      let steps = steps + 1
    end
    let i = i + 1
  end
  let gain_ns = gain*1000
  echo gain_fc_per_ns_$pump = $&gain_ns
  echo nonlinearity_pct_$pump = $&worst
  echo fine_to_coarse_gain_$pump = $&ratio
  echo zero_offset_ps_$pump = $&zero
  echo nonmonotonic_steps_$pump = $&steps
end
.endc
.end
