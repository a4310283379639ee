railclamp set trip lag against supply, detb forced
* ----------------------------------------------------------------------------
* set_trip.sp  set trip point against supply
* ----------------------------------------------------------------------------

* This file holds two decks, each closed by .end. set_trip.py splits them,
* fills in the supplies and puts the corner and the cells from signoff ahead
* of each body.

* ============================================================================
* Latch and driver, fast mode
* ============================================================================

* supply and lag, both set by the sweep
vdd        vdd  0     dc 1.32
vlag       vdd  detb  dc 0

* The source on detb overrides the fast RC of the detector.
xdetector  vdd 0 on on_b detb dets sets        detector
xrestorer  vdd 0 on on_b gate_drv tmr tmrx dets sets detb restorer
xdriver    vdd 0 on detb gate_drv              driver
xmode      vdd 0 vdd dets sets tmr tmrx        mode_switch

* wire loads, 15 pF in place of the array
xwgate     gate_drv gate  Rparasitic r=2
xcgate     gate_drv 0     cparasitic c=0.2p
xcon       on       0     cparasitic c=0.01p
cload      gate     0     15p

* The reset-window latch is held released. Below about 0.2 V it is not
* resolved, and it drifts to reset within a run and helps the keeper, which
* the 1 us ramp passes through too fast to rely on.
vhold      xrestorer.rst  0  dc 0

* start reset
.ic v(on)=0

* ============================================================================
* Bisection on lag
* ============================================================================

* Each run stops once on passes VDD/2, which saves the rest of the run. The
* runs last 30 us because near 0.1 V the latch has no gain and on settles
* with a time constant of a few us.
.control
set num_threads=1
set supplies = ( @SUPPLIES@ )
foreach supply $supplies
  alter vdd dc = $supply
  let halfway = $supply / 2
  set threshold = "$&halfway"
  stop when v(on) > $threshold

  * detb at VSS
  alter vlag dc = $supply
  tran 20n 30u 0 200n
  meas tran on_peak max v(on)
  set top = 0
  if on_peak > $threshold
    set top = 1
  end
  destroy all

  * detb at VDD
  alter vlag dc = 0
  tran 20n 30u 0 200n
  meas tran on_peak max v(on)
  set bottom = 0
  if on_peak > $threshold
    set bottom = 1
  end
  destroy all

  if $top eq 0
    echo trip $supply unset
  else
    if $bottom eq 1
      echo trip $supply 0
    else
      set low = 0
      set high = $supply
      let width = $high - $low
      while width > 0.5m
        let middle = ($low + $high) / 2
        set lag = "$&middle"
        alter vlag dc = $lag
        tran 20n 30u 0 200n
        meas tran on_peak max v(on)
        if on_peak > $threshold
          set high = $lag
        else
          set low = $lag
        end
        destroy all
        let width = $high - $low
      end
      echo trip $supply $high
    end
  end
  delete all
end
.endc

.end

railclamp detector lag on a 1 us power-up ramp, fast mode

* ============================================================================
* Clamp on the ramp_fast stress
* ============================================================================

vsup       sup  0     pwl(0 0 1u 1.32 10u 1.32)
rsup       sup  vdd   1
xdut       vdd  0     vdd  railclamp

* lag of detb behind VDD
elag       lag  0     vdd  xdut.detb  1

* ============================================================================
* Lag against supply
* ============================================================================

* The lag is read when the source passes each supply level. The drop across
* the 1 ohm is below 0.1 mV, so that level is taken as VDD.
.control
set num_threads=1
save v(vdd) v(lag)
tran 1n 1.05u 0 2n
set supplies = ( @SUPPLIES@ )
foreach supply $supplies
  let moment = $supply / 1.32 * 1u
  meas tran ramp_lag find v(lag) at=$&moment
  echo ramp $supply $&ramp_lag
end
.endc

.end
