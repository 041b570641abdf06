* Pump charge in lock across the output window
.options method=trap
.csparam vdd_v={vdd}
.param vo=0.9 low=0

* supplies and code, IPC3 and IIC3 always high
vpfd vpfd 0 {vdd}
vcpp vcpp 0 {vdd}
vcpi vcpi 0 {vdd}
vhi hi 0 {vdd}
vlow lowbits 0 {vdd*low}

* reference and feedback crossing together at the pins
vrefs refs 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refs ref 1k
vfbs fbs 0 pulse({vdd} 0 5.001n 50p 50p 9.95n 20n)
xfbp fb fbs hi hi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn fb fbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Enable the loop at 2 ns, so the operating point starts with both flops
* in reset.
vens ens 0 pwl(0 0 2n 0 2.1n {vdd})
ren ens en 1k

xpfd ref fb en up upb dn dnb upmon dnmon vpfd 0 rcc_pfd
cmonu upmon 0 10f
cmond dnmon 0 10f
cwu up 0 2f
cwub upb 0 2f
cwd dn 0 2f
cwdb dnb 0 2f

* pumps with outputs held at vo through ammeters
ibp vcpp ibp 10u
ibi vcpi ibi 10u
xcpp up upb dn dnb hi lowbits lowbits lowbits ibp outp vcpp 0 rcc_cp_prop
xcpi up upb dn dnb hi lowbits lowbits lowbits ibi outi vcpi 0 rcc_cp_int
vmp outp 0 {vo}
vmi outi 0 {vo}

.control
set num_threads=1
let worst_prop = 0
let worst_int = 0

* A failed meas keeps its old value, and the runner stops on the word failed
* in the log, so a stale value is never reported.

* step the code and the output level, one period measured after two
foreach code 8 15
  if $code = 8
    alterparam low=0
  else
    alterparam low=1
  end
  foreach level 0.55 0.9 1.25
    alterparam vo=$level
    reset
    tran 2p 55n 0 10p
    meas tran qp integ i(vmp) from=35n to=55n
    meas tran qi integ i(vmi) from=35n to=55n
    let a = qp*1e15
    let b = qi*1e15
    echo window code $code out $level q_prop_fc $&a q_int_fc $&b
    if abs(a) > worst_prop
      let worst_prop = abs(a)
    end
    if abs(b) > worst_int
      let worst_int = abs(b)
    end
  end
end
echo q_prop_worst_fc = $&worst_prop
echo q_int_worst_fc = $&worst_int
.endc
.end
