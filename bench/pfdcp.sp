pfdcp: detector, window and pump static phase error at the table's codes
* ---------------------------------------------------------------------------
* pfdcp.sp   detector and pump static phase error bench
* ---------------------------------------------------------------------------

.param code_low=2 code_high=5

* supply and controls
Vdd    vdd    0 {vdd}
Vmarm  marm   0 0
Ven    pen    0 {vdd}
Vpre   vcpre  0 0

* table codes, read back by the control block
Vlow   code_l 0 {code_low}
Vhigh  code_h 0 {code_high}

* pump code bits from the logic
Vc0    icp0   0 0
Vc1    icp1   0 0
Vc2    icp2   0 0
Vc3    icp3   0 0
Vc4    icp4   0 0

* reference through 50 ohm into the receiver
Vref   refsrc 0 pulse(0 {vdd} 1n 200p 200p 9.8n 20n)
Rref   refsrc ref_in 50
Xrx    vdd 0 ref_in ref_clk refrx
Cref   ref_clk 0 10f

* feedback through a copy of the divider's output inverter, fbb from its retime stage
* A PWL rather than a pulse, so each run simulates only the edges it uses.
Vfb    fbsrc  0 pwl(0 {vdd} 1 {vdd})
Rfb    fbsrc  fbb 200
Cfbb   fbb    0 1f
XMP71  fb fbb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN72  fb fbb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Cfbw   fb     0 2f
Cfbl   fb     0 5f

* detector, window, pump, filter and ring bias
Xpfd   vdd 0 ref_clk fb vdd marm up upb dn dnb miss cut pfd
Xwin   vdd 0 up dn early late lockwin
Xcp    vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 pen cut vcpre vcp cp
Vq     vcp    vctrl 0
Xlpf   vdd 0 vctrl lpf
Xbias  vdd 0 vctrl vtail vtailp vbias

* The 10 Mohm source sets the operating point of vctrl and moves the filter by
* under 0.1 fC a cycle. The current runs lower it to 100 ohm to hold vctrl.
Vset   vset   0 0.85
Rset   vset   vctrl 10e6

* Every run starts from one operating point with the detector and sampler
* cleared, so the first edge pair is a clean cycle and needs no lead-in.
.ic v(xpfd.qub)={vdd} v(xpfd.qdb)={vdd} v(xwin.ua1)=0 v(xwin.da1)=0

* The nodesets hold every node of the operating point at tt (sample 1), vctrl
* 0.85 V and code 6, as the sign-off's ngspice mode (hsa) solves it. Newton then
* converges in about 15 iterations, where a partial set fell back on dynamic
* gmin stepping (about 440) at every operating point. The nodes that follow the
* code bits are left out, because a wrong code there sends the solver back to
* gmin stepping. The flip-flops behind early and late are bistable, and the
* sampled window moves by one to two search steps with the other state, so
* their inner nodes hold the state gmin stepping finds.
.nodeset v(cut)=0
.nodeset v(dn)=0          v(dnb)={vdd}     v(early)=0       v(fb)=0
.nodeset v(fbb)={vdd}     v(late)=0        v(miss)=0        v(ref_clk)=0
.nodeset v(ref_in)=0      v(up)=0          v(upb)={vdd}     v(vcp)=0.850
.nodeset v(vctrl)=0.850   v(vtail)=0.856   v(vtailp)=0.586  v(xrx.mid)={vdd}
.nodeset v(xpfd.armb)={vdd}             v(xpfd.cdl)=0                  v(xpfd.fc)=0                   v(xpfd.fcb)={vdd}
.nodeset v(xpfd.holdb)={vdd}            v(xpfd.md3)={vdd}              v(xpfd.md4)=0                  v(xpfd.md5)=0
.nodeset v(xpfd.md8)=0                  v(xpfd.missb)={vdd}            v(xpfd.mrb)=0                  v(xpfd.nd)={vdd}
.nodeset v(xpfd.nu)={vdd}               v(xpfd.qdb)={vdd}              v(xpfd.qub)={vdd}              v(xpfd.rc)=0
.nodeset v(xpfd.rcb)={vdd}              v(xpfd.refb)={vdd}             v(xpfd.refdb)={vdd}            v(xpfd.refdc)={vdd}
.nodeset v(xpfd.rsa)=0                  v(xpfd.rsc)={vdd}              v(xpfd.rst)=0                  v(xpfd.rstb)={vdd}
.nodeset v(xpfd.xd)=1.478               v(xpfd.xu)=1.478               v(xpfd.xuca.a_209_297#)={vdd}  v(xpfd.xuca.a_209_47#)=0.015
.nodeset v(xpfd.xuca.a_303_47#)=0.015   v(xpfd.xuca.a_80_21#)={vdd}    v(xpfd.xucd.a_244_47#)=0       v(xpfd.xucd.a_27_47#)={vdd}
.nodeset v(xpfd.xucd.a_355_47#)={vdd}   v(xpfd.xuma.a_112_297#)={vdd}  v(xpfd.xuma.a_29_47#)=1.393    v(xpfd.xumf.a_1108_47#)=0
.nodeset v(xpfd.xumf.a_1217_47#)=0      v(xpfd.xumf.a_1270_413#)=0.510 v(xpfd.xumf.a_1283_21#)={vdd}  v(xpfd.xumf.a_1462_47#)=0.004
.nodeset v(xpfd.xumf.a_1847_47#)=0      v(xpfd.xumf.a_193_47#)=0       v(xpfd.xumf.a_27_47#)={vdd}    v(xpfd.xumf.a_448_47#)={vdd}
.nodeset v(xpfd.xumf.a_543_47#)={vdd}   v(xpfd.xumf.a_639_47#)=0.021   v(xpfd.xumf.a_651_413#)={vdd}  v(xpfd.xumf.a_761_289#)=0
.nodeset v(xpfd.xumf.a_805_47#)=0.003   v(xpfd.xumk.a_27_47#)={vdd}    v(xpfd.xumk.a_283_47#)=0       v(xpfd.xumk.a_390_47#)={vdd}
.nodeset v(xpfd.xumn.a_27_47#)={vdd}    v(xpfd.xumn.a_244_47#)=0       v(xpfd.xumn.a_355_47#)={vdd}   v(xpfd.xumr.a_113_297#)={vdd}
.nodeset v(xpfd.xumr.a_199_47#)=0       v(xpfd.xura.a_113_47#)=0       v(xpfd.xurf.a_27_47#)=0        v(xpfd.xurf.a_283_47#)={vdd}
.nodeset v(xpfd.xurf.a_390_47#)=0       v(xpfd.xurg.a_27_47#)=0        v(xpfd.xurg.a_283_47#)={vdd}   v(xpfd.xurg.a_390_47#)=0
.nodeset v(xpfd.xurh.a_206_47#)=0.014   v(xpfd.xurh.a_27_93#)=0        v(xpfd.xurq.a_112_297#)={vdd}  v(xpfd.xurq.a_29_47#)=0.027
.nodeset v(xwin.da1)=0                  v(xwin.da2)=0                  v(xwin.da3)={vdd}              v(xwin.da6)=0
.nodeset v(xwin.da7)=0                  v(xwin.dclr)={vdd}             v(xwin.ua1)=0                  v(xwin.ua2)=0
.nodeset v(xwin.ua3)={vdd}              v(xwin.ua6)=0                  v(xwin.ua7)=0                  v(xwin.uclr)={vdd}
.nodeset v(xwin.xudc.a_1108_47#)=0      v(xwin.xudc.a_1217_47#)=0      v(xwin.xudc.a_1270_413#)=0.484 v(xwin.xudc.a_1283_21#)={vdd}
.nodeset v(xwin.xudc.a_1462_47#)=0      v(xwin.xudc.a_193_47#)=0       v(xwin.xudc.a_27_47#)={vdd}    v(xwin.xudc.a_448_47#)=0
.nodeset v(xwin.xudc.a_543_47#)=0       v(xwin.xudc.a_639_47#)=0       v(xwin.xudc.a_651_413#)=1.799  v(xwin.xudc.a_761_289#)={vdd}
.nodeset v(xwin.xudc.a_805_47#)=0       v(xwin.xudd.a_27_47#)={vdd}    v(xwin.xudd.a_282_47#)=0       v(xwin.xudd.a_394_47#)={vdd}
.nodeset v(xwin.xude.a_244_47#)=0       v(xwin.xude.a_27_47#)={vdd}    v(xwin.xude.a_355_47#)={vdd}   v(xwin.xudf.a_1017_47#)=0
.nodeset v(xwin.xudf.a_1059_315#)={vdd} v(xwin.xudf.a_193_47#)=0       v(xwin.xudf.a_27_47#)={vdd}    v(xwin.xudf.a_381_47#)={vdd}
.nodeset v(xwin.xudf.a_466_413#)={vdd}  v(xwin.xudf.a_561_413#)={vdd}  v(xwin.xudf.a_592_47#)=0.007   v(xwin.xudf.a_634_159#)=0
.nodeset v(xwin.xudf.a_891_413#)=0      v(xwin.xudf.a_975_413#)=0.509  v(xwin.xuuc.a_1108_47#)=0      v(xwin.xuuc.a_1217_47#)=0
.nodeset v(xwin.xuuc.a_1270_413#)=0.476 v(xwin.xuuc.a_1283_21#)={vdd}  v(xwin.xuuc.a_1462_47#)=0      v(xwin.xuuc.a_193_47#)=0
.nodeset v(xwin.xuuc.a_27_47#)={vdd}    v(xwin.xuuc.a_448_47#)=0       v(xwin.xuuc.a_543_47#)=0       v(xwin.xuuc.a_639_47#)=0
.nodeset v(xwin.xuuc.a_651_413#)=1.799  v(xwin.xuuc.a_761_289#)={vdd}  v(xwin.xuuc.a_805_47#)=0       v(xwin.xuud.a_27_47#)={vdd}
.nodeset v(xwin.xuud.a_282_47#)=0       v(xwin.xuud.a_394_47#)={vdd}   v(xwin.xuue.a_27_47#)={vdd}    v(xwin.xuue.a_282_47#)=0
.nodeset v(xwin.xuue.a_394_47#)={vdd}   v(xwin.xuuf.a_1017_47#)=0      v(xwin.xuuf.a_1059_315#)={vdd} v(xwin.xuuf.a_193_47#)=0
.nodeset v(xwin.xuuf.a_27_47#)={vdd}    v(xwin.xuuf.a_381_47#)={vdd}   v(xwin.xuuf.a_466_413#)={vdd}  v(xwin.xuuf.a_561_413#)={vdd}
.nodeset v(xwin.xuuf.a_592_47#)=0.010   v(xwin.xuuf.a_634_159#)=0      v(xwin.xuuf.a_891_413#)=0      v(xwin.xuuf.a_975_413#)=0.504
.nodeset v(xcp.a1)=1.281              v(xcp.atail)=0.347           v(xcp.bd1)=0.752             v(xcp.bout)=1.117
.nodeset v(xcp.btail)=1.520           v(xcp.dc)={vdd}              v(xcp.de)=0                  v(xcp.div1)=1.053
.nodeset v(xcp.dng)=0                 v(xcp.dngb)={vdd}            v(xcp.en)={vdd}              v(xcp.enb)=0
.nodeset v(xcp.nm)=0.281              v(xcp.nref)=0.587            v(xcp.nrs)=0.271             v(xcp.nrx)=0.277
.nodeset v(xcp.pbot)=0                v(xcp.penb)=0                v(xcp.pm)=1.283              v(xcp.pns)=1.322
.nodeset v(xcp.pnx)=1.286             v(xcp.pref)=0.741            v(xcp.prs)=1.292             v(xcp.prx)=1.251
.nodeset v(xcp.ptop)={vdd}            v(xcp.sn)=0.764              v(xcp.sp)=1.090              v(xcp.ua)=0
.nodeset v(xcp.ub)={vdd}              v(xcp.upg)=0                 v(xcp.upgb)={vdd}            v(xcp.vcn)=1.058
.nodeset v(xcp.vcp)=0.394             v(xcp.vdump)=0.858           v(xcp.vfrac)=0.306           v(xcp.xrbt.x0.rb)=1.796
.nodeset v(xcp.xrcn.x0.rb)=1.026      v(xcp.xrcp.x0.rb)=0.733      v(xcp.xrd1.x0.rb)=1.796      v(xcp.xrd2.x0.rb)=1.048
.nodeset v(xcp.xrd3.x0.rb)=0.301      v(xcp.xrpa.x0.rb)={vdd}      v(xcp.xrpb.x0.rb)=0          v(xcp.xrset.x0.rb)=0.298
.nodeset v(xcp.xset)=0.301            v(xcp.xuen.a_109_297#)={vdd} v(xcp.xuga.a_109_297#)=0.488 v(xcp.xugb.a_113_47#)=0
.nodeset v(xcp.xugc.a_113_47#)=0      v(xcp.xuge.a_145_75#)=0      v(xcp.xuge.a_59_75#)={vdd}   v(xcp.xuld.a_27_297#)=1.797
.nodeset v(xcp.xule.a_27_297#)={vdd}  v(xcp.xulu.a_27_47#)=0.019   v(xcp.xulv.a_27_47#)=0
.nodeset v(xbias.deg)=0.145         v(xbias.fs)=0.247          v(xbias.nc1)=0.109         v(xbias.nc2)=0.061
.nodeset v(xbias.nc3)=0.027         v(xbias.nd1)=0.146         v(xbias.nd2)=0.106         v(xbias.nd3)=0.079
.nodeset v(xbias.nd4)=0.059         v(xbias.nd5)=0.042         v(xbias.nd6)=0.026         v(xbias.nd7)=0.013
.nodeset v(xbias.vm)=0.916          v(xbias.vx)=0.614          v(xbias.vy)=1.361          v(xbias.vz)=0.979
.nodeset v(xbias.xrbi.x0.rb)=1.793  v(xbias.xrdeg.x0.rb)=0.129 v(xbias.xrfl.x0.rb)=1.785  v(xbias.xrref.x0.rb)=0.593
.nodeset v(xbias.xrsf.x0.rb)=0.235  v(xbias.xrsz.x0.rb)=0.235  v(xbias.zs)=0.250          v(xlpf.xr1.x0.rb)=0.850
.nodeset v(xlpf.zero)=0.850

.options method=trap klu
.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1
* Only the vectors that the measures read are kept. Storing all 1595 node and
* device vectors of every run took about 8 % of the CPU time.
save v(up) v(dn) v(ref_clk) v(fb) i(vq) v(early) v(late) v(xwin.ua6) v(xwin.da6)
let vtop   = @vdd[dc]
let vhalf  = 0.5*vtop
let codes  = vector(2)
let codes[0] = @vlow[dc]
let codes[1] = @vhigh[dc]
let levels = vector(3)
let levels[0] = 0.45
let levels[1] = 0.85
let levels[2] = 1.25
let phase_err = vector(6)
let cur_up = vector(6)
let cur_dn = vector(6)
let worst  = 0*vector(2)
let trst   = 1
let mism   = 0

* loop variables live in the constant plot, so they survive each new tran
let c = 0
let k = 0
let j = 0
let x = 0
let code = 0
let side = 0
let mid = 0
let tfb = 0
let lv = 0
let m = 0
let wmin = 0
let slope = 0
let q = vector(2)
let ph = vector(2)
let wide = vector(2)
let mlo = 0
let mhi = 0
let lo0 = -100e-12
let step = 750e-12/80
let delta = 0
let guess = vector(2)
let klo = 0
let khi = 80
let kk = 0
let xs = 0
let tries = 0
let tend = 0
let tlow = 0
let trise = 0
let tnext = 0
let tlast = 0
let tcut = 0
let clku = 0
let clkd = 0
let tlong = 0
let tread = 0

* source edge times; the receiver is slower than the fb inverter
let tref  = 1e-9
let skew  = 80e-12

while c < 2

* code bits
  let code = codes[c]
  let x = vtop*(code - 2*floor(code/2))
  alter vc0 dc = $&x
  let x = vtop*(floor(code/2) - 2*floor(code/4))
  alter vc1 dc = $&x
  let x = vtop*(floor(code/4) - 2*floor(code/8))
  alter vc2 dc = $&x
  let x = vtop*(floor(code/8) - 2*floor(code/16))
  alter vc3 dc = $&x
  let x = vtop*floor(code/16)
  alter vc4 dc = $&x

  let k = 0
  while k < 3
    let lv = levels[k]
    alter vset dc = $&lv

* Static phase error from the charge into the filter at two offsets. At the
* default tolerance it moves by up to 5 ps with the step limit, at reltol 1e-4
* by about 1 ps from a 10 to a 50 ps limit.
* The first run goes on for 3 ns and gives the end of the pulses and the
* sampler clocks. Every charge is then integrated to 0.3 ns after the pulses,
* and the later runs stop there, which skips the sampler's own release. The
* charge after that is worth up to 1.3 ps of error (ff_cold, 0.45 V).
    option reltol=1e-4
    alter rset = 10e6
    alter @vref[pulse] = [ 0 $&vtop $&tref 200p 200p 9.8n 20n ]
    let j = 0
    while j < 2
      let tfb = tref + skew - 40e-12 + 80e-12*j
      let tend = tfb + 50e-12
      alter @vfb[pwl] = [ 0 $&vtop $&tfb $&vtop $&tend 0 ]
      if tcut > 0
        tran 5p $&tcut 0 50p
      else
        let tlong = tref + 3e-9
        tran 5p $&tlong 0 50p
        meas tran tue when v(up)=$&vhalf fall=1
        meas tran tde when v(dn)=$&vhalf fall=1
        meas tran tua when v(xwin.ua6)=$&vhalf rise=1 from=$&tref
        meas tran tda when v(xwin.da6)=$&vhalf rise=1 from=$&tref
        let tcut = tue + 0.3e-9
        if tde > tue
          let tcut = tde + 0.3e-9
        end
        let clku = tua
        let clkd = tda
      end
      meas tran tr  when v(ref_clk)=$&vhalf rise=1
      meas tran tf  when v(fb)=$&vhalf rise=1
      meas tran qn  integ i(vq) from=0 to=$&tcut
      meas tran wup trig v(up) val=$&vhalf rise=1 targ v(up) val=$&vhalf fall=1
      meas tran wdn trig v(dn) val=$&vhalf rise=1 targ v(dn) val=$&vhalf fall=1
      let ph[j] = tf - tr
      let q[j]  = qn
      let wmin = wup
      if wdn < wup
        let wmin = wdn
      end
      if wmin < trst
        let trst = wmin
      end
      let j = j + 1
    end
    let slope = (q[1] - q[0])/(ph[1] - ph[0])
    let phase_err[3*c+k] = ph[0] - q[0]/slope
    if abs(phase_err[3*c+k]) > abs(worst[c])
      let worst[c] = phase_err[3*c+k]
    end

* Pump currents with vctrl held: up for 5 ns from the reference edge at 1 ns,
* then dn from a second fb edge at 8 ns to the end of the run. The current still creeps by about
* 1 % a ns while the dump node slews, so both are read over the same stretch.
* A 200 ps step limit moves the currents by under 0.02 % against 100 ps, about
* the scatter between 35 and 100 ps, and saves a tenth of the iterations.
    option reltol=1e-3
    alter rset = 100
    let tfb = tref + 5e-9
    let tend = tfb + 50e-12
    let tlow = tfb + 950e-12
    let trise = tfb + 1e-9
    let tnext = tfb + 2e-9
    let tlast = tfb + 2.05e-9
    alter @vref[pulse] = [ 0 $&vtop $&tref 200p 200p 4.8n 12n ]
    alter @vfb[pwl] = [ 0 $&vtop $&tfb $&vtop $&tend 0 $&tlow 0 $&trise $&vtop $&tnext $&vtop $&tlast 0 ]
    tran 5p 12.7n 0 200p
    meas tran tr when v(ref_clk)=$&vhalf rise=1
    meas tran tf when v(fb)=$&vhalf rise=2
    let x = tr + 4.5e-9
    let tr = tr + 3e-9
    meas tran iu avg i(vq) from=$&tr to=$&x
    let cur_up[3*c+k] = iu
    let x = tf + 4.5e-9
    let tf = tf + 3e-9
    meas tran id avg i(vq) from=$&tf to=$&x
    let cur_dn[3*c+k] = -id
    let m = 200*abs(cur_up[3*c+k] - cur_dn[3*c+k])/(cur_up[3*c+k] + cur_dn[3*c+k])
    if m > mism
      let mism = m
    end
    let k = k + 1
  end
  let c = c + 1
end
print phase_err cur_up cur_dn

* Lock window: the offset at which early, then late, is first set, at the low
* code and mid-window, on the 9.375 ps grid over -100 to 650 ps that a
* seven-step bisection would use. The offset is read back at the detector inputs.
* Each run predicts the flip from the sampler's margin (sample clock less the
* falling up or dn, about 0.19 t_rst of it being flip-flop setup) and the next
* run tests the grid point beside it, until two neighbours differ. That is the
* bisection's own bracket, found in two or three runs a side instead of six.
* After four predictions the search bisects what is left, to bound the runs. A
* side that never flips keeps a 1 s bound, which no limit accepts. The window
* moves by about 12 ps between the default tolerance and reltol 1e-4, so the
* tighter one is kept here.
* Each run stops 0.8 ns after its own sample clock, when the flag has long
* settled (next to the flip at ss_hot it crossed mid-supply up to 0.43 ns
* after the clock). The up side's clock follows the reference edge, which is
* fixed, and the dn side's follows the fb edge, which moves with the offset,
* so the stop is placed from the first phase run's clocks. A run whose own
* clock comes later than that is run on to 0.8 ns after it.
let guess[0] = 1.227*trst
let guess[1] = 0.892*trst
let delta = 0.19*trst
let code = codes[0]
let x = vtop*(code - 2*floor(code/2))
alter vc0 dc = $&x
let x = vtop*(floor(code/2) - 2*floor(code/4))
alter vc1 dc = $&x
let x = vtop*(floor(code/4) - 2*floor(code/8))
alter vc2 dc = $&x
let x = vtop*(floor(code/8) - 2*floor(code/16))
alter vc3 dc = $&x
let x = vtop*floor(code/16)
alter vc4 dc = $&x
alter vset dc = 0.85
alter rset = 10e6
option reltol=1e-4
alter @vref[pulse] = [ 0 $&vtop $&tref 200p 200p 9.8n 20n ]
let side = 0
while side < 2
  let klo = 0
  let khi = 80
  let mlo = -1
  let mhi = 1
  let kk = floor((guess[side] - lo0)/step + 0.5)
  let tries = 0
  while khi - klo > 1
    if kk < klo + 1
      let kk = klo + 1
    end
    if kk > khi - 1
      let kk = khi - 1
    end
    let mid = lo0 + step*kk
    let tfb = tref + skew + mid*(1 - 2*side)
    let tend = tfb + 50e-12
    alter @vfb[pwl] = [ 0 $&vtop $&tfb $&vtop $&tend 0 ]
    let tread = clku + 0.8e-9
    if side = 1
      let tread = clkd + 0.8e-9 + 40e-12 - mid
    end
    let tlong = tread + 20e-12
    tran 5p $&tlong 0 50p
    if side = 0
      meas tran tsa when v(xwin.ua6)=$&vhalf rise=1 from=$&tref
    else
      meas tran tsa when v(xwin.da6)=$&vhalf rise=1 from=$&tref
    end
    if tread < tsa + 0.75e-9
      let tread = tsa + 0.8e-9
      let tlong = tread + 20e-12
      tran 5p $&tlong 0 50p
    end
    meas tran tr when v(ref_clk)=$&vhalf rise=1
    meas tran tf when v(fb)=$&vhalf rise=1
    if side = 0
      meas tran flag find v(early) at=$&tread
      meas tran tsa when v(xwin.ua6)=$&vhalf rise=1 from=$&tref
      meas tran tpe when v(up)=$&vhalf fall=1 from=$&tref
    else
      meas tran flag find v(late) at=$&tread
      meas tran tsa when v(xwin.da6)=$&vhalf rise=1 from=$&tref
      meas tran tpe when v(dn)=$&vhalf fall=1 from=$&tref
    end
    let m = (tf - tr)*(1 - 2*side)
    let xs = mid + tsa - tpe - delta
    if flag > vhalf
      let khi = kk
      let mhi = m
      let kk = floor((xs - lo0)/step)
    else
      let klo = kk
      let mlo = m
      let kk = floor((xs - lo0)/step) + 1
    end
    let tries = tries + 1
    if tries > 4
      let kk = floor(0.5*(klo + khi))
    end
  end
  let wide[side] = 0.5*(mlo + mhi)
  let side = side + 1
end

* figures
let phase_error_low_ps = worst[0]*1e12
let phase_error_high_ps = worst[1]*1e12
let phase_error_ps = phase_error_low_ps
if abs(phase_error_high_ps) > abs(phase_error_ps)
  let phase_error_ps = phase_error_high_ps
end
let t_rst_ps = trst*1e12
let w_early_ps = wide[0]*1e12
let w_late_ps = wide[1]*1e12
let w_ps = w_early_ps
if w_late_ps < w_ps
  let w_ps = w_late_ps
end
let w_max_ps = w_early_ps + w_late_ps - w_ps
let mismatch_pct = mism
let icp_up_low_ua = 1e6*cur_up[1]
let icp_dn_low_ua = 1e6*cur_dn[1]
let icp_up_high_ua = 1e6*cur_up[4]
let icp_dn_high_ua = 1e6*cur_dn[4]
echo "phase_error_ps = $&phase_error_ps"
echo "phase_error_low_ps = $&phase_error_low_ps"
echo "phase_error_high_ps = $&phase_error_high_ps"
echo "t_rst_ps = $&t_rst_ps"
echo "w_ps = $&w_ps"
echo "w_max_ps = $&w_max_ps"
echo "w_early_ps = $&w_early_ps"
echo "w_late_ps = $&w_late_ps"
echo "mismatch_pct = $&mismatch_pct"
echo "icp_up_low_ua = $&icp_up_low_ua"
echo "icp_dn_low_ua = $&icp_dn_low_ua"
echo "icp_up_high_ua = $&icp_up_high_ua"
echo "icp_dn_high_ua = $&icp_dn_high_ua"
* CPU time of this run: the kernel's account of this ngspice process,
* which tools/bench_cpu.py reads from the log for CI's bench tally
set cpu_pid = $$
shell cat /proc/$cpu_pid/stat
.endc
.end
