* fostr__schmitt_sync2_1 runt band past V+ and V-, seen on the net x into the first flop

* the input is the sum of a triangle, which finds the thresholds, and a pulse that steps past one of them
* for 10 ns and returns 0.1 V inside the window; only one of the two is switched on in a run
.param tri=1 leg=20u hold=1u
.param start=0 inside=0 past=0
.param settle=50n edge=50p dwell=10n watch=1u watch_long=20u
.param t_past={settle}
.param t_back={settle+edge+dwell}
.csparam supply={vdd}
.csparam hold={hold}
.csparam top={hold+leg}
.csparam stop_triangle={hold+2*leg}
.csparam t_past={t_past}
.csparam t_back={t_back}
.csparam stop_step={t_back+edge+watch}
.csparam stop_long={t_back+edge+watch_long}

* CLK is held low, so the first master is open and x drives only the gates of its input clocked inverter
* (XMP11 and XMN11); no load is added, where the buffer's bench puts 10 fF on X
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 0
vtri mid 0 pwl(0 0 {hold} 0 {hold+leg} {tri*vdd} {hold+2*leg} 0)
vstep a mid pwl(0 {start} {settle/2} {inside} {t_past} {inside} {t_past+edge} {past} {t_back} {past}
+ {t_back+edge} {inside})
xdut a clk vgnd vgnd vpwr vpwr q fostr__schmitt_sync2_1

.control
set num_threads=1
set numdgt=7

* thresholds from a triangle with 20 us legs; a few mV of slope error only moves the start and return levels
tran 10n $&stop_triangle 0 10n
let half = supply/2
let t_rise = 0
let t_fall = 0
meas tran t_rise when v(xdut.x)=$&half rise=1
meas tran t_fall when v(xdut.x)=$&half fall=1
meas tran vplus find v(a) at=$&t_rise
meas tran vminus find v(a) at=$&t_fall
let found = (t_rise gt hold) and (t_rise lt top) and (t_fall gt top) and (t_fall lt stop_triangle)
set found = $&found
set vplus = $&vplus
set vminus = $&vminus
if $found eq 0
  echo "no band: the triangle finds no window"
end

* the loop's state lives in shell variables, because every run makes a new plot
* an outcome is 0 when x never crosses VDD/2, 1 when it crosses and returns (a runt) and 2 when it
* crosses and stays; sense 1 steps past V+ (x rises) and -1 past V- (x falls)
set overdrive_low = -0.05
set overdrive_high = 0.2
set trials = 16
set failed = 0
set crossings = ( )
set stayings = ( )
if $found eq 0
  set failed = 1
end
alterparam tri = 0
foreach sense 1 -1
  if $failed eq 0
    if $sense gt 0
      set threshold = $vplus
      let v_start = 0
    else
      set threshold = $vminus
      let v_start = supply
    end
    let v_inside = $threshold - 0.1*$sense
    alterparam start = $&v_start
    alterparam inside = $&v_inside
    * the least overdrive that crosses, then the least that stays
    foreach target 1 2
      set low = $overdrive_low
      set high = $overdrive_high
      set trial = 0
      repeat $trials
        if $failed eq 0
          if $trial eq 0
            set delta = $low
          else
            if $trial eq 1
              set delta = $high
            else
              let middle = ($low + $high)/2
              set delta = $&middle
            end
          end
          let v_past = $threshold + $sense*$delta
          alterparam past = $&v_past
          reset
          set stop = $&stop_step
          set most_step = 500p
          set tries = 0
          repeat 2
            * near its unstable point the stage can linger for microseconds at slow cold corners, so an
            * undecided run is repeated with a longer watch
            if $tries gt 0
              destroy all
              set stop = $&stop_long
              set most_step = 2n
            end
            tran 50p $stop 0 $most_step
            let half = supply/2
            let d = $sense*(v(xdut.x) - half)
            meas tran before find d at=$&t_past
            meas tran reach max d from=$&t_past to=$stop
            meas tran final find v(xdut.x) at=$stop
            meas tran final_inner find v(xdut.y) at=$stop
            let settled = ((final lt 0.1*supply) or (final gt 0.9*supply)) and ((final_inner lt 0.1*supply) or (final_inner gt 0.9*supply))
            if settled or (before gt 0)
              break
            end
            set tries = 1
          end
          let outcome = (reach gt 0) + ((reach gt 0) and ($sense*(final - half) gt 0))
          let hit = outcome ge $target
          if before gt 0
            echo "no band: at an overdrive of $delta V x switched before the step"
            set failed = 1
          end
          if ($failed eq 0) and (settled eq 0)
            echo "no band: at an overdrive of $delta V y or x was left between the rails"
            set failed = 1
          end
          if $failed eq 0
            if $trial eq 0
              if hit
                echo "no band: the least overdrive, $overdrive_low V, already crosses"
                set failed = 1
              end
            else
              if $trial eq 1
                if hit eq 0
                  echo "no band: an overdrive of $overdrive_high V does not complete the transition"
                  set failed = 1
                end
              else
                if hit
                  set high = $delta
                else
                  set low = $delta
                end
              end
            end
          end
          destroy all
          let trial = $trial + 1
          set trial = $&trial
        end
      end
      set boundary$target = $high
    end
    if $failed eq 0
      set crossings = ( $crossings $boundary1 )
      set stayings = ( $stayings $boundary2 )
    end
  end
end

* both bands or neither, so that a row is never judged on one threshold alone
if $failed eq 0
  foreach index 1 2
    let crosses_mv = 1000*$crossings[$index]
    let stays_mv = 1000*$stayings[$index]
    let band_mv = stays_mv - crosses_mv
    if band_mv lt 0
      let band_mv = 0
    end
    print crosses_mv stays_mv band_mv
  end
end
.endc
.end
