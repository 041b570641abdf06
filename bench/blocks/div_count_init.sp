* Counter start-up from forced states
.param fin=400e6
.param per={1/fin}
.param bit2=0 bit1=0 bit0=0
.param st1=0 st2=0 st3=0 st4=0

* feed the clock through the source impedance
vclk src 0 pulse(0 {vdd} {per/4} 100p 100p {per/2-100p} {per})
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

* force the four flop outputs, the latches in between follow them
.ic v(xcount.q1)={st1*vdd} v(xcount.q2)={st2*vdd} v(xcount.q3)={st3*vdd} v(xcount.q4)={st4*vdd}

.options method=trap noinit
.control
set num_threads=1

* Keep loop state in the const plot, because every tran opens a new current plot.
setplot const
let per = 1/400e6
let ts = per/50
let cycles = 40
let tstop = (cycles + 1)*per
let entry_max = 0
let wrong = 0

* start every code from every state
foreach code 4 5 6 7 8
  foreach start 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    setplot const
    let nh = $code
    let state = $start
    let b2 = nh lt 8
    let b1 = (nh eq 6) + (nh eq 7)
    let b0 = (nh eq 5) + (nh eq 7)
    let f1 = floor(state/8)
    let f2 = floor(state/4) - 2*floor(state/8)
    let f3 = floor(state/2) - 2*floor(state/4)
    let f4 = state - 2*floor(state/2)
    alterparam bit2 = $&b2
    alterparam bit1 = $&b1
    alterparam bit0 = $&b0
    alterparam st1 = $&f1
    alterparam st2 = $&f2
    alterparam st3 = $&f3
    alterparam st4 = $&f4
    reset
    tran $&ts $&tstop 0 $&ts
    linearize v(divout) v(vdd)
    let vs = mean(v(vdd))

    * sample the output in the middle of each clock high phase and find its rising edges
    * The entry cycle is the first rise after which every period is exactly NHALF.
    let entry = -1
    let last = -1
    let slips = 0
    let before = 0
    let k = 0
    while k < cycles
      let idx = floor((0.75 + k)*per/ts)
      let level = v(divout)[$&idx] gt vs/2
      if level*(1 - before)
        if last lt 0
          let entry = k
        else
          if (k - last) ne nh
            let entry = k
            let slips = slips + 1
          end
        end
        let last = k
      end
      let before = level
      let k = k + 1
    end
    let good = (entry ge 0)*(entry le cycles - 3*nh)*(cycles - last le nh)
    echo "count code $code from state $&f1$&f2$&f3$&f4: settled after $&entry cycles, $&slips wrong periods"
    set passed = $&good
    set settled = $&entry
    setplot const
    let wrong = wrong + ($passed eq 0)
    let entry_max = (entry_max + $settled + abs(entry_max - $settled))/2
    destroy all
  end
end
echo "count_start_wrong = $&wrong"
echo "count_entry_cycles_max = $&entry_max"
.endc
.end
