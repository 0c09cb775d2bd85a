divider bench: output periods at every ratio 8 to 16, 880 MHz clock
* -----------------------------------------------------------------------------
* divider.sp   divider period count, delay and power
* -----------------------------------------------------------------------------

* supplies
vsup  vdd   0 {vdd}
vdiv  vdd_d 0 pwl(0 0 2n {vdd})

* clock, 880 MHz with 60 ps edges, restorer stand-in
vclk  ck0 0 pulse(0 {vdd} 200p 60p 60p 508.18p 1136.36p)
xck1  ck0 0 0 vdd vdd ck1     sky130_fd_sc_hd__inv_2
xck2  ck1 0 0 vdd vdd vco_div sky130_fd_sc_hd__inv_2

* ratio code, one 0/1 select a bit scaled to the supply
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
er0   ratio0 0 sel0 0 {vdd}
er1   ratio1 0 sel1 0 {vdd}
er2   ratio2 0 sel2 0 {vdd}
er3   ratio3 0 sel3 0 {vdd}
er4   ratio4 0 sel4 0 {vdd}

* divider and its loads, the detector's clock and fb_mid pins and routes
xdut  vdd_d 0 vco_div ratio0 ratio1 ratio2 ratio3 ratio4 fb fb_mid div
xload fb vdd vdd 0 0 vdd vdd qload sky130_fd_sc_hd__dfrtp_1
cfb   fb 0 5f
xmid  fb_mid vdd 0 0 vdd vdd mload sky130_fd_sc_hd__nand2b_1
cmid  fb_mid 0 5f

* KLU is about a fifth faster here, and the bench runs no .noise
.options method=trap klu

.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1

* loop state lives in the const plot, beside each transient's own vectors
setplot const

* The counter reloads from the ratio bits once every output period, so two
* whole periods prove a ratio: the first runs from the reload that took its
* bits, the second from the state the first left, which shows that state
* repeats. Two transients run the ratios, each from a supply ramp: N = 16
* alone at steps of tin/50, which hold the delay within 1 ps of a tin/100
* run, and ratios 8 to 15 in turn at tin/25, as they are only counted. The
* first counted edge of each is the first after 4 ns, when the 2 ns ramp
* is over.
let tin    = 1136.36e-12
let tstart = 4e-9
let nper   = 2
let order  = vector(9) + 7
let order[0] = 16
let runs   = length(order)
let starts = vector(runs + 1)
let tbound = tstart + (nper + 1.1)*runs*16*tin
let errors = 0
let mid_errors = 0
let delay  = -1
let power  = -1

let phase = 0
while phase lt 2
  let first = 0
  let final = 0
  let tstep = tin/50
  if phase eq 1
    let first = 1
    let final = runs - 1
    let tstep = tin/25
  end

  * the first ratio from the supply ramp
  let ratio = order[first]
  let bit0 = ratio - 2*floor(ratio/2)
  let bit1 = floor(ratio/2) - 2*floor(ratio/4)
  let bit2 = floor(ratio/4) - 2*floor(ratio/8)
  let bit3 = floor(ratio/8) - 2*floor(ratio/16)
  let bit4 = floor(ratio/16)
  alter vsel0 dc = $&bit0
  alter vsel1 dc = $&bit1
  alter vsel2 dc = $&bit2
  alter vsel3 dc = $&bit3
  alter vsel4 dc = $&bit4
  let tprobe = tstart + (ratio + 0.5)*tin

  * delete all clears the save list with the breakpoints, so it is given
  * again before each transient
  delete all
  save v(fb) v(fb_mid) v(vco_div) v(vdd) i(vdiv)
  stop when time > $&tprobe
  tran $&tstep $&tbound 0 $&tstep uic
  let vth = v(vdd)[0]/2

  * first rising fb edge after 4 ns, on the samples
  let high  = v(fb) gt vth
  let count = length(high)
  let rises = ((high[1,count-1] - high[0,count-2]) gt 0.5) * (time[1,count-1] gt tstart)
  let t0 = tprobe
  if mean(rises) gt 0
    let t0 = vecmin(rises*time[1,count-1] + (1 - rises)*tbound)
  end

  * The counter loads the count bits (ratio1 to ratio4) at the reload that
  * ends a period, and the swallow bit (ratio0) acts in the pck cycle
  * before it. Each change therefore comes in two steps: the count bits
  * 3.4 input periods before the expected fb edge, when the count is 2 and
  * neither the reload mux nor the fb_mid decoder reads them, and the
  * swallow bit one input period after it, once tc has fallen.
  let run = first
  while run lt final
    let starts[run] = t0
    let ratio  = order[run]
    let next   = order[run + 1]
    let tedge  = t0 + nper*ratio*tin
    let tcount = tedge - 3.4*tin
    let tswap  = tedge + tin

    let bit1 = floor(next/2) - 2*floor(next/4)
    let bit2 = floor(next/4) - 2*floor(next/8)
    let bit3 = floor(next/8) - 2*floor(next/16)
    let bit4 = floor(next/16)
    delete all
    stop when time > $&tcount
    resume
    alter vsel1 dc = $&bit1
    alter vsel2 dc = $&bit2
    alter vsel3 dc = $&bit3
    alter vsel4 dc = $&bit4

    let bit0 = next - 2*floor(next/2)
    delete all
    stop when time > $&tswap
    resume
    alter vsel0 dc = $&bit0

    * last rising fb edge since half an input period before the expected
    * one, or the expected time where the edge is missing
    let high  = v(fb) gt vth
    let count = length(high)
    let rises = ((high[1,count-1] - high[0,count-2]) gt 0.5) * (time[1,count-1] gt tedge - 0.5*tin)
    let t0 = tedge
    if mean(rises) gt 0
      let t0 = vecmax(rises*time[1,count-1])
    end
    let run = run + 1
  end
  let starts[final] = t0
  let tend = t0 + (nper + 0.1)*order[final]*tin
  delete all
  stop when time > $&tend
  resume
  let starts[final + 1] = tend

  * rising fb edges, counted on the samples of each ratio's span
  let high    = v(fb) gt vth
  let count   = length(high)
  let upper   = high[1,count-1]
  let lower   = high[0,count-2]
  let moments = time[1,count-1]
  let run     = first
  while run le final
    let ratio = order[run]
    let tfrom = starts[run] - 0.5*tin
    let tto   = starts[run + 1] + 0.5*tin
    let span  = (moments gt tfrom) * (moments lt tto)
    let rises = ((upper - lower) gt 0.5) * span
    let edges = floor(mean(rises)*length(rises) + 0.5)

    let periods = 0
    let bad     = 0
    let tlast   = -1
    let tfirst  = -1
    let midbad  = 0
    let midfrac = -1
    let k = 1
    while k le edges
      meas tran tedge when v(fb)=$&vth rise=$&k td=$&tfrom
      if tlast gt 0
        let periods = periods + 1
        if abs(tedge - tlast - ratio*tin) gt 0.1*tin
          let bad = bad + 1
        end

        * fb_mid rises at 40 to 60 % of the period and falls just after
        * the next fb edge, within a quarter period
        let per   = tedge - tlast
        let trise = -1
        let tfall = -1
        meas tran trise when v(fb_mid)=$&vth rise=1 td=$&tlast
        if trise gt tlast
          meas tran tfall when v(fb_mid)=$&vth fall=1 td=$&trise
        end
        let midfrac = (trise - tlast)/per
        if midfrac lt 0.4 | midfrac gt 0.6
          let midbad = 1
        end
        if tfall lt tedge | tfall gt tedge + 0.25*per
          let midbad = 1
        end
      else
        let tfirst = tedge
      end
      let tlast = tedge
      let k = k + 1
    end

    * a stopped or slow output leaves periods uncounted
    if periods lt nper
      let bad = bad + nper - periods
      let midbad = 1
    end
    let errors = errors + bad
    let mid_errors = mid_errors + midbad
    let midpct = 100*midfrac
    echo "ratio $&ratio: $&periods periods, $&bad wrong, fb_mid rise at $&midpct % of the period, $&midbad wrong"

    * delay and power at N = 16
    if ratio eq 16
      if periods gt 0
        meas tran tclock when v(vco_div)=$&vth rise=10
        let since = tlast - tclock
        let delay = (since - tin*floor(since/tin))*1e12
        meas tran isupply avg i(vdiv) from=$&tfirst to=$&tlast
        let power = -isupply*v(vdd)[0]*1e3
      end
    end
    let run = run + 1
  end

  destroy all
  let phase = phase + 1
end

echo "count_errors = $&errors"
echo "mid_errors = $&mid_errors"
echo "fb_delay_ps = $&delay"
echo "power_mw = $&power"
* CPU time of this run: the kernel's account of this ngspice process,
* which tools/bench_cpu.py reads from the log for CI's bench tally
set cpu_pid = $$
shell cat /proc/$cpu_pid/stat
.endc

.end
