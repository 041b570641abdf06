* PFD lock flags against phase offset
.options method=trap
.csparam vdd_v={vdd}
.param start=1.3n step=40p

* supplies
vpfd vpfd 0 {vdd}
vhi hi 0 {vdd}

* reference from the pad through 1 kOhm, edge k at 5 ns + k*20 ns
vrefs refs 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refs ref 1k

* The feedback period is one step shorter, so the offset (positive when REF
* leads) starts at the value start on edge 3 and falls by one step an edge.
vfbs fbs 0 pulse({vdd} 0 {65n + start - 3*step} 50p 50p 9.95n {20n - step})
xfbp fb fbs hi hi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn fb fbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop enable rises 1 ns after reference edge 2, as the logic drives it
vens ens 0 pwl(0 0 46n 0 46.1n {vdd})
ren ens en 1k

xpfd ref fb en up upb dn dnb ldnear ldfar vpfd 0 rcc_pfd
cnear ldnear 0 10f
cfar ldfar 0 10f
cwu up 0 2f
cwub upb 0 2f
cwd dn 0 2f
cwdb dnb 0 2f

.control
set num_threads=1
let half = vdd_v/2

* walks: near thresholds, far with REF leading, far with DIVCLK leading
let starts = vector(3)
let steps = vector(3)
let counts = vector(3)
let starts[0] = 1.3e-9
let steps[0] = 40e-12
let counts[0] = 66
let starts[1] = 5.2e-9
let steps[1] = 60e-12
let counts[1] = 41
let starts[2] = -2.4e-9
let steps[2] = 60e-12
let counts[2] = 48
let total = counts[0] + counts[1] + counts[2]
let offset = vector(total)
let width = vector(total)
let near = vector(total)
let far = vector(total)
let unlatched = 0
let delay_max = 0
let disabled_near = 0
let disabled_far = 0
let first_near = 0
let first_far = 0

* Flags of pulse k are read at REF edge k+1, where the logic samples them,
* and must hold from 3 ns after REF falls until the next fall. A flag at its
* threshold can take up to about 2 ns to settle.
let walk = 0
let base = 0
while walk < 3
  let s = starts[walk]
  let d = steps[walk]
  alterparam start = $&s
  alterparam step = $&d
  reset
  let n = counts[walk]
  echo walk $&walk from $&s s in steps of $&d s, $&n edges
  let stop = 65e-9 + 20e-9*(n + 1) + 1e-9
  tran 2p $&stop 0 20p

  * state while LOOP_EN is low, and at the first edge after it rises
  meas tran near_off find v(ldnear) at=25n
  meas tran far_off find v(ldfar) at=25n
  meas tran near_on find v(ldnear) at=65n
  meas tran far_on find v(ldfar) at=65n
  if near_off > half
    let disabled_near = disabled_near + 1
  end
  if far_off > half
    let disabled_far = disabled_far + 1
  end
  if near_on > half
    let first_near = first_near + 1
  end
  if far_on > half
    let first_far = first_far + 1
  end

  let k = 0
  while k < n
    let edge = 3 + k
    let tref = 5e-9 + 20e-9*edge
    let from = tref - 8e-9
    meas tran tfb when v(fb)=$&half rise=1 td=$&from
    meas tran tref_r when v(ref)=$&half rise=1 td=$&from
    let upfrom = tref_r - 1e-9
    meas tran up_r when v(up)=$&half rise=1 td=$&upfrom
    meas tran up_f when v(up)=$&half fall=1 td=$&up_r
    let dnfrom = tfb - 1e-9
    meas tran dn_r when v(dn)=$&half rise=1 td=$&dnfrom
    meas tran dn_f when v(dn)=$&half fall=1 td=$&dn_r
    let j = base + k
    let offset[j] = tfb - tref_r
    let width[j] = max(up_f - up_r, dn_f - dn_r)

    * read at the next REF edge
    let tread = tref + 20e-9
    meas tran vn find v(ldnear) at=$&tread
    meas tran vf find v(ldfar) at=$&tread
    let near[j] = vn gt half
    let far[j] = vf gt half

    * hold from 3 ns after the fall to 0.3 ns before the next one
    let t1 = tref + 13e-9
    let t2 = tread - 1e-9
    let t3 = tread + 1e-9
    let t4 = tread + 9.7e-9
    meas tran na find v(ldnear) at=$&t1
    meas tran nb find v(ldnear) at=$&t2
    meas tran nc find v(ldnear) at=$&t3
    meas tran nd find v(ldnear) at=$&t4
    meas tran fla find v(ldfar) at=$&t1
    meas tran flb find v(ldfar) at=$&t2
    meas tran flc find v(ldfar) at=$&t3
    meas tran fld find v(ldfar) at=$&t4
    let nlevels = (na gt half) + (nb gt half) + (nc gt half) + (nd gt half)
    let flevels = (fla gt half) + (flb gt half) + (flc gt half) + (fld gt half)
    if nlevels > 0 & nlevels < 4
      let unlatched = unlatched + 1
    end
    if flevels > 0 & flevels < 4
      let unlatched = unlatched + 1
    end

    * delay from the REF fall to a flag that changes there
    let tfall = tref + 10e-9
    let tnext = tread + 10e-9
    meas tran refall when v(ref)=$&half fall=1 td=$&tfall
    if k > 0
      let jp = j - 1
      if near[j] <> near[jp]
        meas tran tflag when v(ldnear)=$&half cross=1 td=$&tfall
        let delay = tflag - refall
        if delay > delay_max
          let delay_max = delay
        end
      end
      if far[j] <> far[jp]
        meas tran tflag when v(ldfar)=$&half cross=1 td=$&tfall
        let delay = tflag - refall
        if delay > delay_max
          let delay_max = delay
        end
      end
    end
    let k = k + 1
  end
  let base = base + n
  let walk = walk + 1
end

* table of every edge
let j = 0
while j < total
  let o = offset[j]*1e9
  let w = width[j]*1e9
  let a = near[j]
  let b = far[j]
  echo edge $&j offset_ns $&o width_ns $&w near $&a far $&b
  let j = j + 1
end

* Thresholds are the mean width of the two edges around each change. A walk
* with a missing change or more than one is reported as an error.
let near_up = 0
let near_dn = 0
let far_up = 0
let far_dn = 0
let near_changes = 0
let far_changes = 0
let j = 1
while j < total
  let jp = j - 1
  let edge_mid = (width[j] + width[jp])/2
  let same_walk = 1
  if j = counts[0]
    let same_walk = 0
  end
  if j = counts[0] + counts[1]
    let same_walk = 0
  end
  if same_walk = 1
    if near[j] <> near[jp]
      let near_changes = near_changes + 1
      if offset[j] > 0
        let near_up = edge_mid
      else
        let near_dn = edge_mid
      end
    end
    if far[j] <> far[jp]
      let far_changes = far_changes + 1
      if offset[j] > 0
        let far_up = edge_mid
      else
        let far_dn = edge_mid
      end
    end
  end
  let j = j + 1
end

let near_threshold_up_ns = near_up*1e9
let near_threshold_dn_ns = near_dn*1e9
let far_threshold_up_ns = far_up*1e9
let far_threshold_dn_ns = far_dn*1e9
let flag_delay_ps = delay_max*1e12
echo near_threshold_up_ns = $&near_threshold_up_ns
echo near_threshold_dn_ns = $&near_threshold_dn_ns
echo far_threshold_up_ns = $&far_threshold_up_ns
echo far_threshold_dn_ns = $&far_threshold_dn_ns
echo near_changes = $&near_changes
echo far_changes = $&far_changes
echo unlatched_reads = $&unlatched
echo flag_delay_ps = $&flag_delay_ps
echo near_while_disabled = $&disabled_near
echo far_while_disabled = $&disabled_far
echo near_first_edge_after_enable = $&first_near
echo far_first_edge_after_enable = $&first_far
if near_changes <> 2 | far_changes <> 2 | near_up = 0 | near_dn = 0 | far_up = 0 | far_dn = 0
  echo error: a threshold is missing or a flag changes more than once a side
end
.endc
.end
