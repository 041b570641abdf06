* PFD frequency detection
.options method=trap
.param fbperiod=25n
.csparam vdd_v={vdd}

* supplies
vpfd vpfd 0 {vdd}
vhi hi 0 {vdd}

* reference from the pad through 1 kOhm
vrefs refs 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refs ref 1k

* feedback from the counter, high for 2.5 ns a period
vfbs fbs 0 pulse({vdd} 0 7n 50p 50p 2.5n {fbperiod})
xfbp fb fbs hi hi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn fb fbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Enable the loop at 2 ns, so the operating point starts with both flops
* in reset.
vens ens 0 pwl(0 0 2n 0 2.1n {vdd})
ren ens en 1k

* outputs loaded by two pumps' switch gates and wiring
xpfd ref fb en up upb dn dnb ldnear ldfar vpfd 0 rcc_pfd
cnear ldnear 0 10f
cfar ldfar 0 10f
cu up 0 12f
cub upb 0 12f
cd dn 0 12f
cdb dnb 0 12f

.control
set num_threads=1

* run a slow feedback (40 MHz), then a fast one (62.5 MHz)
* The output latches power up in either state, so the first 100 ns are skipped.
foreach period 25e-9 16e-9
  alterparam fbperiod=$period
  reset
  echo feedback period $period
  tran 5p 400n 0 20p
  meas tran upavg avg v(up) from=100n to=400n
  meas tran dnavg avg v(dn) from=100n to=400n
  let up_duty = 100*upavg/vdd_v
  let dn_duty = 100*dnavg/vdd_v
  if $period > 20e-9
    echo up_duty_pct_fb_slow = $&up_duty
    echo dn_duty_pct_fb_slow = $&dn_duty
  else
    echo up_duty_pct_fb_fast = $&up_duty
    echo dn_duty_pct_fb_fast = $&dn_duty
  end
end
.endc
.end
