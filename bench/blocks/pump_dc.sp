* Pump current against output voltage
.options method=trap

* supply and static levels
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* output sweep through one ammeter per pump copy
vout sweep 0 0.9
vpu8 sweep pu8 0
vpd8 sweep pd8 0
vpu15 sweep pu15 0
vpd15 sweep pd15 0
viu8 sweep iu8 0
vid8 sweep id8 0
viu15 sweep iu15 0
vid15 sweep id15 0

* bias current into each copy
ipu8 vdd bpu8 10u
ipd8 vdd bpd8 10u
ipu15 vdd bpu15 10u
ipd15 vdd bpd15 10u
iiu8 vdd biu8 10u
iid8 vdd bid8 10u
iiu15 vdd biu15 10u
iid15 vdd bid15 10u

* proportional pump, up or down held on, code 8 or 15
xpu8 hi lo lo hi hi lo lo lo bpu8 pu8 vdd 0 rcc_cp_prop
xpd8 lo hi hi lo hi lo lo lo bpd8 pd8 vdd 0 rcc_cp_prop
xpu15 hi lo lo hi hi hi hi hi bpu15 pu15 vdd 0 rcc_cp_prop
xpd15 lo hi hi lo hi hi hi hi bpd15 pd15 vdd 0 rcc_cp_prop

* integral pump, the same four states
xiu8 hi lo lo hi hi lo lo lo biu8 iu8 vdd 0 rcc_cp_int
xid8 lo hi hi lo hi lo lo lo bid8 id8 vdd 0 rcc_cp_int
xiu15 hi lo lo hi hi hi hi hi biu15 iu15 vdd 0 rcc_cp_int
xid15 lo hi hi lo hi hi hi hi bid15 id15 vdd 0 rcc_cp_int

.control
set num_threads=1

* sweep the output, 0.9 V at index 50
dc vout 0.4 1.4 0.01
let vo = v(sweep)
let prop_up8 = -i(vpu8)
let prop_dn8 = i(vpd8)
let prop_up15 = -i(vpu15)
let prop_dn15 = i(vpd15)
let int_up8 = -i(viu8)
let int_dn8 = i(vid8)
let int_up15 = -i(viu15)
let int_dn15 = i(vid15)

* report the current at 0.9 V and the range within 10% of it
foreach name prop_up8 prop_dn8 prop_up15 prop_dn15 int_up8 int_dn8 int_up15 int_dn15
  let cur = $name
  let mid = cur[50]
  let k = 50
  while k > 0
    if abs(cur[k-1]/mid - 1) > 0.1
      break
    end
    let k = k - 1
  end
  let low = vo[k]
  let k = 50
  while k < 100
    if abs(cur[k+1]/mid - 1) > 0.1
      break
    end
    let k = k + 1
  end
  let high = vo[k]
  let mid_ua = mid*1e6
  echo ua_$name = $&mid_ua
  echo lo_$name = $&low
  echo hi_$name = $&high
end

* up and down mismatch at 0.9 V
let mis_prop8 = 200*(prop_up8[50] - prop_dn8[50])/(prop_up8[50] + prop_dn8[50])
let mis_prop15 = 200*(prop_up15[50] - prop_dn15[50])/(prop_up15[50] + prop_dn15[50])
let mis_int8 = 200*(int_up8[50] - int_dn8[50])/(int_up8[50] + int_dn8[50])
let mis_int15 = 200*(int_up15[50] - int_dn15[50])/(int_up15[50] + int_dn15[50])
echo mismatch_pct_prop8 = $&mis_prop8
echo mismatch_pct_prop15 = $&mis_prop15
echo mismatch_pct_int8 = $&mis_int8
echo mismatch_pct_int15 = $&mis_int15

* worst up and down mismatch over each pump's compliance window
* Vp spans 0.55 to 1.25 V (points 15 to 85) and Vcp 0.45 to 1.30 V (points 5 to 90).
* The window is chosen by a count, because an if on a string never matches in ngspice.
let pumps_done = 0
foreach pump prop int
  foreach code 8 15
    let up = {$pump}_up{$code}
    let dn = {$pump}_dn{$code}
    let mis = 200*(up - dn)/(up + dn)
    if pumps_done = 0
      let first = 15
      let last = 85
    else
      let first = 5
      let last = 90
    end
    let worst = 0
    let k = first
    while k <= last
      if abs(mis[k]) > abs(worst)
        let worst = mis[k]
      end
      let k = k + 1
    end
    let worst_abs = abs(worst)
    echo mismatch_worst_pct_{$pump}{$code} = $&worst_abs
  end
  let pumps_done = pumps_done + 1
end
.endc
.end
