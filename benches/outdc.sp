* outdc: NEECA output devices and load current after a ramp from zero
*==============================================================================
* outdc.sp                          output compliance at the code param
*==============================================================================
.include cells/neeca_int_end.sp
.include cells/neeca_int_mid.sp
.include cells/neeca.sp

.param code=16
.include benches/ramp.inc

*---- saved probes ------------------------------------------------------------
.save v(outp) v(outn) v(vmid)
+ @m.xdut.xom.xsnp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xom.xsnp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xom.xscp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xom.xscp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xom.xfsp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xom.xfsp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xom.xfkp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xom.xfkp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xom.xsnn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xom.xsnn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xom.xscn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xom.xscn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xom.xfsn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xom.xfsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xom.xfkn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xom.xfkn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xom.xpsp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xom.xpsp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xom.xpcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xom.xpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xom.xpsn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xom.xpsn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xom.xpcn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xom.xpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xom.xscp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xom.xfkn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xom.xscn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xom.xfkp.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
tran 20n 30u 0 20n uic

*---- saturation margins ------------------------------------------------------
let m_snp = @m.xdut.xom.xsnp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xom.xsnp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_scp = @m.xdut.xom.xscp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xom.xscp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_fsp = @m.xdut.xom.xfsp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xom.xfsp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_fkp = @m.xdut.xom.xfkp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xom.xfkp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_snn = @m.xdut.xom.xsnn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xom.xsnn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_scn = @m.xdut.xom.xscn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xom.xscn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_fsn = @m.xdut.xom.xfsn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xom.xfsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_fkn = @m.xdut.xom.xfkn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xom.xfkn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_psp = @m.xdut.xom.xpsp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xom.xpsp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_pcp = @m.xdut.xom.xpcp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xom.xpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_psn = @m.xdut.xom.xpsn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xom.xpsn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_pcn = @m.xdut.xom.xpcn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xom.xpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]

*---- smallest margin at each time point --------------------------------------
* The kit reports PMOS vds and vdsat as magnitudes, so one expression serves both.
* Each step reads the one before, so a probe that failed leaves no figure.
let w_scp = (m_snp + m_scp - abs(m_snp - m_scp)) / 2
let w_fsp = (w_scp + m_fsp - abs(w_scp - m_fsp)) / 2
let w_fkp = (w_fsp + m_fkp - abs(w_fsp - m_fkp)) / 2
let w_snn = (w_fkp + m_snn - abs(w_fkp - m_snn)) / 2
let w_scn = (w_snn + m_scn - abs(w_snn - m_scn)) / 2
let w_fsn = (w_scn + m_fsn - abs(w_scn - m_fsn)) / 2
let w_fkn = (w_fsn + m_fkn - abs(w_fsn - m_fkn)) / 2
let w_psp = (w_fkn + m_psp - abs(w_fkn - m_psp)) / 2
let w_pcp = (w_psp + m_pcp - abs(w_psp - m_pcp)) / 2
let w_psn = (w_pcp + m_psn - abs(w_pcp - m_psn)) / 2
let w_pcn = (w_psn + m_pcn - abs(w_psn - m_pcn)) / 2
let worst_mv = 1e3 * w_pcn

*---- load current against the sinks ------------------------------------------
let sink_p = @m.xdut.xom.xscp.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xom.xfkn.msky130_fd_pr__nfet_01v8_lvt[id]
let sink_n = @m.xdut.xom.xscn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xom.xfkp.msky130_fd_pr__nfet_01v8_lvt[id]
let sink_ua = 1e6 * (sink_p + sink_n) / 2
let load_ua = 1e6 * (v(outp) + v(outn) - 2 * v(vmid)) / 2 / 1k
let cm_pct = 100 * load_ua / sink_ua

*---- figures over the last 2 us ----------------------------------------------
meas tran out_sat_mv min worst_mv from=28u to=30u
meas tran out_cm_pct avg cm_pct from=28u to=30u
meas tran out_dc_ua avg sink_ua from=28u to=30u

*---- a probe or measure that failed fails the run ----------------------------
let ran = out_sat_mv + out_cm_pct + out_dc_ua
if length(ran) > 0
  echo "outdc: figures measured"
else
  quit 1
end
.endc
.end
