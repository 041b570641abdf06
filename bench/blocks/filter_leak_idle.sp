* Leakage onto VI and VCP with the loop idle
* Set the supplies and levels
vsup vdd 0 {vdd}
vpref vpref 0 {vdd/2}
vipre vipre 0 {vdd/2}
vcppre vcppre 0 {0.472*vdd}
vl vl 0 {0.306*vdd}
vh vh 0 {0.639*vdd}
ibdc vdd ibdc 10u
ibcpi vdd ibcpi 10u
ibcpp vdd ibcpp 10u

* Hold both filter nodes with sources that read the currents
vvcp vcp 0 {0.472*vdd}
vvi vi 0 0.9

* Park the controls with the events off, REF high so the latches drive their outputs, reset trim code
vref ref 0 {vdd}
ven en 0 0
vpreset preset 0 0
vt3 t3 0 {vdd}

* Idle pumps at code 8, with the filter, the DC control and the oscillator's input devices
xcpi 0 vdd 0 vdd vdd 0 0 0 ibcpi vcp vdd 0 rcc_cp_int
xcpp 0 vdd 0 vdd vdd 0 0 0 ibcpp vp vdd 0 rcc_cp_prop
xfilter vcp vi vp vpref vipre vcppre preset vdd 0 rcc_filter
xdcctl vcp vi ref vl vh en 0 0 0 t3 0 0 0 ibdc cmphi cmplo vdd 0 rcc_dcctl
xmvi sum vi svi 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrvh svi 0 0 sky130_fd_pr__res_high_po w=0.35 l=80.32
xmvp sum vp svp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrph svp 0 0 sky130_fd_pr__res_high_po w=0.35 l=245.90
xmsum sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Lower gmin because its default of 1 pS across every junction would read as a pA of leakage
.options gmin=1e-16

.control
set num_threads=1

* Report the current into each node from the blocks, positive when it raises the node
foreach t -40 27 125
  option temp=$t
  set name = "$t"
  if $t = -40
    set name = "m40"
  end
  echo "filter_leak_idle: $t C"
  foreach level 0.5 0.9 1.3
    alter vvi dc = $level
    op
    let vi_pa = i(vvi)*1e12
    let vcp_pa = i(vvcp)*1e12
    set tag = "$level"
    if $level = 0.5
      set tag = "0v5"
    end
    if $level = 0.9
      set tag = "0v9"
    end
    if $level = 1.3
      set tag = "1v3"
    end
    echo "leak_vi_{$tag}_{$name}_pa = $&vi_pa"
    if $level = 0.9
      echo "leak_vcp_{$name}_pa = $&vcp_pa"
    end
  end
end
.endc
.end
