missref: missing, stopped and late reference edges with the flag armed
* ---------------------------------------------------------------------------
* missref.sp   missing reference edge bench
* ---------------------------------------------------------------------------

.param code=8

* Case parameters, set again by alterparam before each run. The reference
* level after each edge time from 35 ns is lv1..lv6, so one PWL gives the
* withheld edge and the stopped cases. fb edge i comes lead_i early.
.param lv1=0 lv2=1 lv3=0 lv4=1 lv5=0 lv6=1
.param lead2=0 lead3=0 lead4=0 lead5=0

* fb edges every 20 ns from 5.06 ns, high for 1.25 ns as the divider's fb at
* N = 16, and fb_mid as the divider gives it: high from half a period after
* an fb rise until tmid after the next one
.param tper=20n tmid=0.15n
.param t0=5.06n t1={t0+tper} t2={t0+2*tper-lead2} t3={t0+3*tper-lead3}
.param t4={t0+4*tper-lead4} t5={t0+5*tper-lead5}

* supply and controls
Vdd    vdd    0 {vdd}
Varm   marm   0 {vdd}
Ven    pen    0 {vdd}
Vpre   vcpre  0 0

* pump code bits
Vc0    icp0   0 {vdd*(code-2*floor(code/2))}
Vc1    icp1   0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2    icp2   0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3    icp3   0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4    icp4   0 {vdd*floor(code/16)}

* reference through 50 ohm, edges every 10 ns from 5 ns
Vref   refsrc 0 pwl(0 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0 25n 0 25.2n {vdd}
+ 35n {vdd} 35.2n {vdd*lv1} 45n {vdd*lv1} 45.2n {vdd*lv2} 55n {vdd*lv2} 55.2n {vdd*lv3}
+ 65n {vdd*lv3} 65.2n {vdd*lv4} 75n {vdd*lv4} 75.2n {vdd*lv5} 85n {vdd*lv5} 85.2n {vdd*lv6})
Rref   refsrc ref_in 50
Xrx    vdd 0 ref_in ref_clk refrx

* fb and fb_mid
Vfb    fbsrc  0 pwl(0 0 {t0} 0 {t0+0.1n} {vdd} {t0+1.25n} {vdd} {t0+1.35n} 0
+ {t1} 0 {t1+0.1n} {vdd} {t1+1.25n} {vdd} {t1+1.35n} 0 {t2} 0 {t2+0.1n} {vdd} {t2+1.25n} {vdd} {t2+1.35n} 0
+ {t3} 0 {t3+0.1n} {vdd} {t3+1.25n} {vdd} {t3+1.35n} 0 {t4} 0 {t4+0.1n} {vdd} {t4+1.25n} {vdd} {t4+1.35n} 0
+ {t5} 0 {t5+0.1n} {vdd} {t5+1.25n} {vdd} {t5+1.35n} 0)
Vmid   fb_mid 0 pwl(0 0 {t0+tper/2} 0 {t0+tper/2+0.1n} {vdd} {t1+tmid} {vdd} {t1+tmid+0.1n} 0
+ {t1+tper/2} 0 {t1+tper/2+0.1n} {vdd} {t2+tmid} {vdd} {t2+tmid+0.1n} 0
+ {t2+tper/2} 0 {t2+tper/2+0.1n} {vdd} {t3+tmid} {vdd} {t3+tmid+0.1n} 0
+ {t3+tper/2} 0 {t3+tper/2+0.1n} {vdd} {t4+tmid} {vdd} {t4+tmid+0.1n} 0
+ {t4+tper/2} 0 {t4+tper/2+0.1n} {vdd} {t5+tmid} {vdd} {t5+tmid+0.1n} 0)
Xfbbuf fbsrc 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_2

* detector, window, pump, filter and ring bias
Xpfd   vdd 0 ref_clk fb fb_mid marm up upb dn dnb miss cut pfd
Xwin   vdd 0 up dn early late lockwin
Xcp    vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 pen cut vcpre vcp cp
Vq     vcp    vctrl 0
Xlpf   vdd 0 vctrl lpf
Xbias  vdd 0 vctrl vtail vtailp vbias

* Filter at mid-window and detector cleared. Without the state nodes the
* operating point failed at ss_hot and settled with vctrl near 0.1 V.
.ic v(vctrl)=0.85 v(xlpf.zero)=0.85 v(xpfd.qub)={vdd} v(xpfd.qdb)={vdd} v(xwin.ua1)=0 v(xwin.da1)=0
.options method=trap
.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1
let vtop  = @vdd[dc]
let vhalf = 0.5*vtop

* loop state lives in the const plot so that every tran plot sees it
setplot const

* cases: 0 withheld edge, 1 stopped high, 2 stopped low, 3 to 8 fb moved by
* lead from the 45 ns edge, 9 withheld edge then fb 0.2 ns late, 10 to 12
* short lead runs that only watch the flag, and from 13 a bisection of the
* flag's first lead on a 0.05 ns grid
let nstop   = 3
let nfull   = 10
let nsearch = 13
let ncase   = 17
let leads   = 0*vector(17)
let leads[3] = 0.5e-9
let leads[4] = 1.0e-9
let leads[5] = 1.5e-9
let leads[6] = 3.0e-9
let leads[7] = 8.0e-9
let leads[8] = -1.5e-9
let leads[9] = -0.2e-9
let leads[10] = 0.3e-9
let leads[11] = 0.7e-9
let leads[12] = 1.2e-9
let lflag   = 0*vector(17)
let drop_worst   = -1e3
let miss_all     = 1
let wrong_sign   = 0
let t_miss_ns    = -1
let t_cut_ns     = -1
let lock_lead_ps = -1e3
let dn_lock_ns   = -1
let cleared      = 0
let false_miss   = 0

let k = 0
while k lt ncase

  * bracket of the flag's first lead: the smallest lead that raised it, and
  * the largest one below it that did not
  if k ge nsearch
    let lead_flag = 1
    let j = 3
    while j lt k
      if lflag[j] gt 0 & leads[j] gt 0 & leads[j] lt lead_flag
        let lead_flag = leads[j]
      end
      let j = j + 1
    end
    let lead_free = 0
    let j = 3
    while j lt k
      if leads[j] gt lead_free & leads[j] lt lead_flag
        let lead_free = leads[j]
      end
      let j = j + 1
    end
    * closed, or no lead raised the flag
    if lead_flag - lead_free lt 0.051e-9 | lead_flag gt 10e-9
      break
    end
    let leads[k] = lead_free + 0.05e-9*floor((lead_flag - lead_free)/0.1e-9 + 0.5)
  end

  * reference levels after 35 ns, then fb's move
  let lvl = vector(6)
  let lvl[0] = 0
  let lvl[1] = 1
  let lvl[2] = 0
  let lvl[3] = 1
  let lvl[4] = 0
  let lvl[5] = 1
  if k eq 0 | k eq 9
    let lvl[1] = 0
  end
  if k eq 1
    let lvl = lvl*0 + 1
  end
  if k eq 2
    let lvl = lvl*0
  end
  let lead = leads[k]
  let early = vector(4)
  let early = early*0 + lead
  if k eq 9
    let early[0] = 0
  end
  let lv1 = lvl[0]
  let lv2 = lvl[1]
  let lv3 = lvl[2]
  let lv4 = lvl[3]
  let lv5 = lvl[4]
  let lv6 = lvl[5]
  let lead2 = early[0]
  let lead3 = early[1]
  let lead4 = early[2]
  let lead5 = early[3]
  alterparam lv1 = $&lv1
  alterparam lv2 = $&lv2
  alterparam lv3 = $&lv3
  alterparam lv4 = $&lv4
  alterparam lv5 = $&lv5
  alterparam lv6 = $&lv6
  alterparam lead2 = $&lead2
  alterparam lead3 = $&lead3
  alterparam lead4 = $&lead4
  alterparam lead5 = $&lead5
  reset

  * window of the net charge, two periods from the first moved edge
  let tq0 = 44e-9
  if lead gt 0
    let tq0 = tq0 - lead
  end
  if k eq 9
    let tq0 = 64e-9
  end
  let tq1  = tq0 + 40e-9
  let tend = tq1 + 1e-9
  if k lt nstop
    let tend = 66e-9
  end
  if k eq 0
    let tend = 76e-9
  end
  if k ge nfull
    let tend = 50e-9
  end

  * A 1 ns step limit gave the drops and charges of a 200 ps one within
  * 0.1 mV and 1 % at tt, in two thirds of the time.
  tran 20p $&tend 0 1n

  if k lt nfull
    meas tran qnet integ i(vq) from=$&tq0 to=$&tq1
  end

  * no flag in the locked cycles, once the first reference edge has cleared it
  let tlock = 44e-9
  if lead gt 0
    let tlock = tlock - lead
  end
  meas tran mlock max v(miss) from=6n to=$&tlock
  if mlock gt vhalf
    let false_miss = false_miss + 1
  end

  * flag after the moved edges
  if lead gt 0
    meas tran mlead max v(miss) from=$&tq0 to=$&tend
    if mlead gt vhalf
      let lflag[k] = 1
    end
  end

  let lead_ns = lead*1e9
  let fl = lflag[k]
  if k ge nfull
    echo "case $&k: fb lead $&lead_ns ns, miss $&fl"
  else
    let qfc = qnet*1e15
    if k lt nstop
      * stopped cases: vctrl drop over the next reference period and the flag
      meas tran vbefore avg v(vctrl) from=25n to=45n
      meas tran vafter  avg v(vctrl) from=45n to=65n
      meas tran mpeak   max v(miss)  from=45n to=56n
      let drop = 1000*(vbefore - vafter)
      let flag = 0
      if mpeak gt vhalf
        let flag = 1
      end
      if drop gt drop_worst
        let drop_worst = drop
      end
      if flag lt miss_all
        let miss_all = flag
      end
      echo "case $&k: drop $&drop mV, miss $&flag, net charge $&qfc fC"
    else
      * phase-error cases: net charge must carry the sign of the error
      let bad = 0
      if lead gt 0 & qnet gt 0
        let bad = 1
      end
      if lead lt 0 & qnet lt 0
        let bad = 1
      end
      let wrong_sign = wrong_sign + bad
      echo "case $&k: fb lead $&lead_ns ns, net charge $&qfc fC, wrong sign $&bad, miss $&fl"
    end
  end

  * flag timing and clearing on the withheld edge
  if k eq 0
    meas tran tdnup   when v(dn)=$&vhalf rise=1 td=44n
    meas tran tmissup when v(miss)=$&vhalf rise=1 td=44n
    meas tran tdnfall when v(dn)=$&vhalf fall=1 td=44n
    meas tran mlate   max v(miss) from=67n to=75n
    let t_miss_ns = (tmissup - tdnup)*1e9
    let t_cut_ns  = (tdnfall - tdnup)*1e9
    if mlate lt vhalf
      let cleared = 1
    end

    * locked cycle at 25 ns: fb's lead on the reference and dn's width
    meas tran tdnlk  when v(dn)=$&vhalf rise=1 td=24n
    meas tran tuplk  when v(up)=$&vhalf rise=1 td=24n
    meas tran tdnlkf when v(dn)=$&vhalf fall=1 td=24n
    let lock_lead_ps = (tuplk - tdnlk)*1e12
    let dn_lock_ns   = (tdnlkf - tdnlk)*1e9
  end

  destroy all
  let k = k + 1
end

* largest lead below the smallest one that raised the flag
let lead_flag = 1
let j = 3
while j lt k
  if lflag[j] gt 0 & leads[j] gt 0 & leads[j] lt lead_flag
    let lead_flag = leads[j]
  end
  let j = j + 1
end
let lead_free = 0
let j = 3
while j lt k
  if leads[j] gt lead_free & leads[j] lt lead_flag
    let lead_free = leads[j]
  end
  let j = j + 1
end
let lead_free_ns = lead_free*1e9
let lead_flag_ns = lead_flag*1e9

echo "missref_vctrl_drop_mv = $&drop_worst"
echo "missref_miss = $&miss_all"
echo "missref_miss_cleared = $&cleared"
echo "missref_wrong_sign = $&wrong_sign"
echo "missref_false_miss = $&false_miss"
echo "missref_t_miss_ns = $&t_miss_ns"
echo "missref_t_cut_ns = $&t_cut_ns"
echo "missref_lead_free_ns = $&lead_free_ns"
echo "missref_lead_flag_ns = $&lead_flag_ns"
echo "missref_lock_lead_ps = $&lock_lead_ps"
echo "missref_dn_lock_ns = $&dn_lock_ns"
* CPU time of this run: the kernel's account of this ngspice process,
* which tools/bench_cpu.py reads from the log for CI's bench tally
set cpu_pid = $$
shell cat /proc/$cpu_pid/stat
.endc
.end
