modechk aperture: timing margin of each tap edge at 1300 and 290 MHz
* -----------------------------------------------------------------------------
* modechk_aperture.sp   mode check margin on stand-in taps
* -----------------------------------------------------------------------------

.param period  = 769.23p
.param shift_a = 0
.param shift_b = 0
.param ramp    = {period/6/0.8}

* The stand-in taps run in the primary order, with ta (ph5) rising 80 degrees
* before the tclk (ph0) edge and tb (ph4) 80 degrees after it, all at 50 %
* duty. The ramps give 10 to 90 % edges in a sixth of the cycle, and each tap
* drives through 1 kohm.
Vdd    vdd    0 {vdd}
Vclk   sclk   0 pulse(0 {vdd} {period - ramp/2} {ramp} {ramp} {period/2 - ramp} {period})
Vta    sta    0 pulse(0 {vdd} {period*(1 + (shift_a - 80)/360) - ramp/2} {ramp} {ramp} {period/2 - ramp} {period})
Vtb    stb    0 pulse(0 {vdd} {period*(1 + (shift_b + 80)/360) - ramp/2} {ramp} {ramp} {period/2 - ramp} {period})
Rclk   sclk   tclk 1k
Rta    sta    ta   1k
Rtb    stb    tb   1k

* check and its load, the logic synchroniser
Xchk   vdd 0 tclk ta tb mode_ok modechk
Cok    mode_ok 0 5f

.options method=trap
.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1
set noaskquit

* Each tap edge is moved towards the tclk edge by shifting its whole tap, in
* 2.5 degree steps found by bisection over 0 to 150 degrees. Every run
* samples the same shifted taps five times, so mode_ok is read at the end
* whatever the flip-flop delay. The margin is the last shift still read as 1.

* loop state lives in the const plot so that every tran plot sees it
setplot const
let per     = 1
let tstep   = 1
let tstop   = 1
let vhalf   = 0.9
let nominal = 0
let sign    = 1
let low     = 0
let high    = 60
let middle  = 0
let shift   = 0
let margin  = 0
let least   = 1000

foreach freq 1300 290
  let per   = 1e-6/$freq
  let tstep = per/200
  let tstop = 5.5*per
  let least = 1000
  alterparam period = $&per

  * nominal taps
  alterparam shift_a = 0
  alterparam shift_b = 0
  reset
  tran $&tstep $&tstop 0 $&tstep
  let vhalf   = 0.5*v(vdd)[0]
  let nominal = v(mode_ok)[length(v(mode_ok)) - 1] gt vhalf
  destroy all

  * ph5 later and earlier, ph4 earlier and later
  foreach edge 1 2 3 4
    set name = ph5_rise
    let sign = 1
    if $edge eq 2
      set name = ph5_fall
      let sign = -1
    end
    if $edge eq 3
      set name = ph4_rise
      let sign = -1
    end
    if $edge eq 4
      set name = ph4_fall
    end

    let low  = 0
    let high = 60
    while high - low gt 1
      let middle = floor((low + high)/2)
      let shift  = sign*2.5*middle
      if $edge le 2
        alterparam shift_a = $&shift
        alterparam shift_b = 0
      else
        alterparam shift_a = 0
        alterparam shift_b = $&shift
      end
      reset
      tran $&tstep $&tstop 0 $&tstep
      if v(mode_ok)[length(v(mode_ok)) - 1] gt vhalf
        let low = middle
      else
        let high = middle
      end
      destroy all
    end

    let margin = 2.5*low
    if nominal eq 0
      let margin = -1
    end
    echo "{$name}_margin_{$freq}_deg = $&margin"
    if margin lt least
      let least = margin
    end
  end

  echo "margin_{$freq}_deg = $&least"
end
.endc

.end
