* loop.sp  lvds_tx CMFB loop gain by Tian's double-injection probe
* ==============================================================================
* loop.sp    CMFB loop gain, UGF and phase margin of lvds_tx
* ==============================================================================
* benches/loop.tcl writes the deck around this file and benches/loop_load.sp.
* The netlist that it includes has the OTA input gate cut off vcms onto
* loop_gate, with the probe sources vloop (loop_gate to vcms) and iloop
* (ground into vcms) in lvds_tx. The header gives vdd, line and the models.

* In the schematic the cut leaves vcms on the rhigh resistors and the probe
* alone, which give KLU no diagonal element there for a nodeset, so the cut
* gate takes it. vloop holds both at one voltage.
.nodeset v(xdut.loop_gate)={vref_v}

.control
* ------------------------------------------------------------------------------
* Both injections in each data state
* ------------------------------------------------------------------------------
* Tv comes from the voltage injection and Ti from the current injection. The
* current into vcms splits into ip towards the cut gate and 1 - ip into the
* rest of the loop. T = (Tv Ti - 1) / (Tv + Ti + 2) is the return ratio even
* where the cut gate draws current.
foreach state 1 0
  alter @v.xdut.vloop[acmag] = 1
  alter @i.xdut.iloop[acmag] = 0
  ac dec 50 0.1 10g
  let tv = -v(xdut.vcms) / v(xdut.loop_gate)
  set voltage_run = $curplot

  alter @v.xdut.vloop[acmag] = 0
  alter @i.xdut.iloop[acmag] = 1
  ac dec 50 0.1 10g
  let ip = -i(v.xdut.vloop)
  let ti = (1 - ip) / ip

  let t       = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
  let tdb     = db(t)
  let tph     = 180 / pi * cph(t)

  echo loop_state = $state
  meas ac gain_db         find tdb at=1
  meas ac phase_start_deg find tph at=0.1
  meas ac ugf_hz          when tdb=0 cross=1
  meas ac phase_deg       find tph at=ugf_hz
  meas ac ugf_last_hz     when tdb=0 cross=last
  meas ac phase_last_deg  find tph at=ugf_last_hz

  alter @einp[gain] = 0
  alter @einn[gain] = 1
end
.endc
