sampler_sweep: held differential voltage over one VCO period

* The VCO runs at 384 MHz + 32 MHz / 16, so each reference cycle samples 1/16 of a period later.
.param fvco = 386e6
.param tref = 31.25n
.param tedge = 0.35n
.param vring = 0.9
.param tfirst = 2n
.csparam tref = {tref}
.csparam tfirst = {tfirst}

vdd vdd 0 {vdd}

* ring-like drive from 0 to the ring's own rail, 0.2 to 0.6 V in about 160 ps, through 2 k
vsrcp srcp 0 pulse(0 {vring} 0 {tedge} {tedge} {0.5/fvco-tedge} {1/fvco})
vsrcn srcn 0 pulse({vring} 0 0 {tedge} {tedge} {0.5/fvco-tedge} {1/fvco})
rsrcp srcp vco_p 2k
rsrcn srcn vco_n 2k

* ck falls and ckb rises at each reference rising edge
vckin ckin 0 pulse(0 {vdd} {tfirst} 100p 100p {tref/2-100p} {tref})
vckbin ckbin 0 pulse({vdd} 0 {tfirst} 100p 100p {tref/2-100p} {tref})
xinvck ckin 0 0 vdd vdd ck sky130_fd_sc_hd__inv_2
xinvckb ckbin 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_2

* 1.5 ns pulse, 5 ns into the hold
vpulsein pulsein 0 pulse(0 {vdd} {tfirst+5n} 100p 100p 1.4n {tref})
xbufpulse pulsein 0 0 vdd vdd pulse sky130_fd_sc_hd__buf_2

vctrl vctrl 0 {vdd/2}

* wire: 1 fF plus 0.1 fF/um, 50 um to the ring and the filter, 100 um to the reference buffer
cwire_vco_p vco_p 0 6f
cwire_vco_n vco_n 0 6f
cwire_ck ck 0 11f
cwire_ckb ckb 0 11f
cwire_pulse pulse 0 11f
cwire_vctrl vctrl 0 6f

xdut vdd 0 vco_p vco_n ck ckb pulse vctrl sscore

.control
save v(xdut.holdp) v(xdut.holdn)

* The VCO's rail is not settled yet, so K_PD is also read with 0.8 and 1.0 V of ring swing.
set pass = 0
foreach swing 0.9 0.8 1.0
  alterparam vring = $swing
  reset
  let tstop = tfirst + 18*tref
  tran 10p $&tstop 0 50p


  * held value just before each track starts, two warm-up cycles skipped
  let hold_diff = v(xdut.holdp) - v(xdut.holdn)
  let held = unitvec(16)*0
  let k = 0
  while k < 16
    let tk = tfirst + (k + 2)*tref + tref/2 - 0.2n
    meas tran vsample find hold_diff at=$&tk
    let held[k] = vsample
    let k = k + 1
  end
  let phase = vector(16)*2*pi/16

  * Fourier series to the seventh harmonic, evaluated on a fine grid
  let grid = vector(256)*2*pi/256
  let offset = mean(held)
  let fit = grid*0 + offset
  let wave = grid*0 + offset
  let slope = grid*0
  let n = 1
  while n < 8
    let an = 2*mean(held*cos(n*phase))
    let bn = 2*mean(held*sin(n*phase))
    if n = 1
      let a1 = an
      let b1 = bn
      let fit = fit + an*cos(grid) + bn*sin(grid)
    end
    if n = 3
      let a3 = an
      let b3 = bn
    end
    let wave = wave + an*cos(n*grid) + bn*sin(n*grid)
    let slope = slope + n*(bn*cos(n*grid) - an*sin(n*grid))
    let n = n + 1
  end
  let h1 = sqrt(a1^2 + b1^2)
  let h3 = sqrt(a3^2 + b3^2)
  let h3_pct = 100*h3/h1
  let held_peak_v = vecmax(abs(wave))

  * slope and sine-fit range at both zero crossings
  let kpd_sum = 0
  let crossings = 0
  let linear_rad = 2*pi
  let m = 0
  while m < 256
    let m1 = m + 1
    if m1 = 256
      let m1 = 0
    end
    if wave[m]*wave[m1] < 0
      let share = wave[m]/(wave[m] - wave[m1])
      let kpd_sum = kpd_sum + abs(slope[m] + share*(slope[m1] - slope[m]))
      let crossings = crossings + 1
      let span = 0
      let j = 0
      while j < 128
        let up = m1 + j
        if up > 255
          let up = up - 256
        end
        if abs(wave[up] - fit[up]) > 0.1*h1
          break
        end
        let span = span + 1
        let j = j + 1
      end
      let j = 0
      while j < 128
        let down = m - j
        if down < 0
          let down = down + 256
        end
        if abs(wave[down] - fit[down]) > 0.1*h1
          break
        end
        let span = span + 1
        let j = j + 1
      end
      let range = span*2*pi/256
      if range < linear_rad
        let linear_rad = range
      end
    end
    let m = m + 1
  end
  if crossings <> 2
    echo "Error: the held waveform crosses zero $&crossings times in one period"
  end
  let kpd_v_per_rad = kpd_sum/crossings

  * even-order shape, mostly from the transconductor's output node at large signals
  let held_asym_pct = 100*abs(vecmax(held) + vecmin(held))/(vecmax(held) - vecmin(held))

  if $pass = 0
    echo "held_v = $&held"
    echo "kpd_v_per_rad = $&kpd_v_per_rad"
    echo "h3_pct = $&h3_pct"
    echo "held_peak_v = $&held_peak_v"
    echo "linear_rad = $&linear_rad"
    echo "held_asym_pct = $&held_asym_pct"
  end
  if $pass = 1
    let kpd_0v8_v_per_rad = kpd_v_per_rad
    echo "kpd_0v8_v_per_rad = $&kpd_0v8_v_per_rad"
  end
  if $pass = 2
    let kpd_1v0_v_per_rad = kpd_v_per_rad
    echo "kpd_1v0_v_per_rad = $&kpd_1v0_v_per_rad"
  end
  let next = $pass + 1
  set pass = $&next
end
.endc
.end
