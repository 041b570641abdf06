* Feedback divider chain, oscillator to PFD
.param fin=800e6
.param per={1/fin}
.param bit2=0 bit1=0 bit0=0

* feed the oscillator through the source impedance
vclk src 0 pulse(0 {vdd} {per/4} 100p 100p {per/2-100p} {per})
rclk src ckv 1k

* hold the code as the logic does
vn2 c2 0 {bit2*vdd}
vn1 c1 0 {bit1*vdd}
vn0 c0 0 {bit0*vdd}
rn2 c2 n2 1k
rn1 c1 n1 1k
rn0 c0 n0 1k

* let the dividers run as the logic does
vrun runsrc 0 {vdd}
rrun runsrc div_run 1k

* chain both dividers on one supply, loaded as by the PFD and logic
vdiv vdd_div 0 {vdd}
xdiv2 ckv div_run ck2 run_ck vdd_div 0 rcc_div2
xcount ck2 run_ck n2 n1 n0 divclk vdd_div 0 rcc_count
cdivclk divclk 0 15f

.options method=trap noinit
.control
set num_threads=1

* Keep loop state in the const plot, because every tran opens a new current plot.
setplot const
let wrong = 0

* run 800 MHz with code 000 and 400 MHz with code 100
foreach case 800 400
  setplot const
  let f = $case*1e6
  let per = 1/f
  let nh = 4 + 4*(f gt 500e6)
  let b2 = nh lt 8
  let ts = per/50
  let settle = 40
  let tstop = (settle + 8*nh + 1)*per
  alterparam fin = $&f
  alterparam bit2 = $&b2
  alterparam bit1 = 0
  alterparam bit0 = 0
  reset
  tran $&ts $&tstop 0 $&ts
  linearize v(divclk) v(vdd_div) i(vdiv)
  let vs = mean(v(vdd_div))
  let tstart = settle*per
  let inwin = (time ge tstart)*(time lt tstart + 8*nh*per)
  let win = mean(inwin)
  let high = v(divclk) gt vs/2
  let n = length(high)
  let rises = (high[1,n-1] - high[0,n-2]) gt 0
  let nrise = mean(rises*inwin[1,n-1])*(n-1)

  * time the output edges to get its frequency
  let crossing = rises*time[1,n-1]*inwin[1,n-1]
  let tfirst = vecmin(crossing + 1*(crossing eq 0))
  let tlast = vecmax(crossing)
  let fout_mhz = (nrise - 1)/(tlast - tfirst)/1e6
  let p_uw = -mean(i(vdiv)*inwin)/win*vs*1e6
  let width_ps = mean(high*inwin)/win*2*nh*per*1e12
  echo "chain at $case MHz, code $&nh: $&nrise output edges, $&fout_mhz MHz, pulse $&width_ps ps, $&p_uw uW"
  if $case eq 800
    echo "chain_fout_800mhz_mhz = $&fout_mhz"
    echo "chain_power_800mhz_uw = $&p_uw"
    echo "chain_divclk_width_800mhz_ps = $&width_ps"
  else
    echo "chain_fout_400mhz_mhz = $&fout_mhz"
  end
  let good = (abs(nrise - 4) lt 0.5)*(abs(fout_mhz - 50) lt 0.5)
  set passed = $&good
  setplot const
  let wrong = wrong + ($passed eq 0)
  destroy all
end
echo "chain_wrong = $&wrong"
.endc
.end
