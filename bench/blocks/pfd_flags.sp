* PFD lock flags against phase offset
.options method=trap
.param start=1.3n step=40p

* supplies
vpfd vpfd 0 {vdd}
vhi hi 0 {vdd}

* reference from the pad through 1 kOhm, edge k at 5 ns + k*20 ns
vrefs refs 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refs ref 1k

* The feedback period is one step shorter, so the offset (positive when REF
* leads) is start - k*step on REF edge k, from edge 3 on.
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
set wr_singlescale
set wr_vecnames

* walks: near thresholds, far with REF leading, far with DIVCLK leading
* python/rcc/pfd_flags.py holds the same table and checks each walk against it.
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

* write one waveform table a walk
let walk = 0
while walk < 3
  set table = "walk{$&walk}.txt"
  shell rm -f $table
  let s = starts[walk]
  let d = steps[walk]
  alterparam start = $&s
  alterparam step = $&d
  reset
  let n = counts[walk]
  echo walk $&walk from $&s s in steps of $&d s, $&n edges
  let stop = 65e-9 + 20e-9*(n + 1) + 1e-9
  tran 2p $&stop 0 20p
  wrdata $table v(ref) v(fb) v(up) v(dn) v(ldnear) v(ldfar) v(vpfd)
  let walk = walk + 1
end

* measure the thresholds from the tables
shell python3 ../../../../bench/pfd_flags.py .
.endc
.end
