* loop_vref.sp  lvds_tx CMFB loop gain from the closed-loop response to vref
* ==============================================================================
* loop_vref.sp    CMFB loop gain of lvds_tx by an AC source on vref
* ==============================================================================
* The second loop method, run on the uncut netlist by the tests. With H the
* response from vref to vcms, T = H / (1 - H). Its gain at low frequency is
* set by the asymmetry of the OTA's inputs and is not the loop gain, so only
* the unity-gain frequency and the margin are compared. The operating point
* of state 1 is printed for the hand estimate of the gain.

.nodeset v(xdut.vcms)={vref_v}

.control
* ------------------------------------------------------------------------------
* Operating point, inp high
* ------------------------------------------------------------------------------
op
let op_gm_input       = @n.xdut.xminsense.nsg13_hv_nmos[gm]
let op_gds_reference  = @n.xdut.xminref.nsg13_hv_nmos[gds]
let op_gds_load       = @n.xdut.xmloado.nsg13_hv_pmos[gds]
let op_gm_top         = @n.xdut.xmtop.nsg13_hv_pmos[gm]
let op_gds_top        = @n.xdut.xmtop.nsg13_hv_pmos[gds]
let op_gm_switch_p    = @n.xdut.xmswpp.nsg13_hv_pmos[gm]
let op_gds_switch_p   = @n.xdut.xmswpp.nsg13_hv_pmos[gds]
let op_gm_switch_n    = @n.xdut.xmswnn.nsg13_hv_nmos[gm]
let op_gmb_switch_n   = @n.xdut.xmswnn.nsg13_hv_nmos[gmb]
let op_gds_switch_n   = @n.xdut.xmswnn.nsg13_hv_nmos[gds]
let op_gds_tail       = @n.xdut.xmtail.nsg13_hv_nmos[gds]
let op_ptop_v         = v(xdut.ptop)
let op_outp_v         = v(outp)
print op_gm_input op_gds_reference op_gds_load op_gm_top op_gds_top
print op_gm_switch_p op_gds_switch_p
print op_gm_switch_n op_gmb_switch_n op_gds_switch_n op_gds_tail
print op_ptop_v op_outp_v

* ------------------------------------------------------------------------------
* Closed-loop response in each data state
* ------------------------------------------------------------------------------
alter @vref[acmag] = 1
foreach state 1 0
  ac dec 50 0.1 10g
  let h   = v(xdut.vcms) / v(vref)
  let t   = h / (1 - h)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)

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
