* outdc: NEECA output devices and load current after a ramp from zero
*==============================================================================
* outdc.sp                          output compliance at the code param
*==============================================================================
.include cells/neeca_int_end.sp
.include cells/neeca_int_mid.sp
.include cells/neeca.sp

.param code=16
.param b0={floor(code/1)%2}  b1={floor(code/2)%2}  b2={floor(code/4)%2}   b3={floor(code/8)%2}
.param b4={floor(code/16)%2} b5={floor(code/32)%2} b6={floor(code/64)%2} b7={floor(code/128)%2}

*---- supply and reference, ramped from zero ----------------------------------
VSUP  vsup 0    pwl(0 0 1u {vdd})
RSUP  vsup vdd  0.5
IREF  0    iref pwl(0 0 1u 10u)
RREF  iref 0    10meg

*---- code bits through 1 kOhm ------------------------------------------------
VB0   bs0  0    pwl(0 0 1u {b0*vdd})
RB0   bs0  b0   1k
VB1   bs1  0    pwl(0 0 1u {b1*vdd})
RB1   bs1  b1   1k
VB2   bs2  0    pwl(0 0 1u {b2*vdd})
RB2   bs2  b2   1k
VB3   bs3  0    pwl(0 0 1u {b3*vdd})
RB3   bs3  b3   1k
VB4   bs4  0    pwl(0 0 1u {b4*vdd})
RB4   bs4  b4   1k
VB5   bs5  0    pwl(0 0 1u {b5*vdd})
RB5   bs5  b5   1k
VB6   bs6  0    pwl(0 0 1u {b6*vdd})
RB6   bs6  b6   1k
VB7   bs7  0    pwl(0 0 1u {b7*vdd})
RB7   bs7  b7   1k

*---- mixer, no signal --------------------------------------------------------
RMIX  inp  inn  100k
CMIXP inp  0    1p
CMIXN inn  0    1p

*---- ADC driver's input ------------------------------------------------------
VMID  vmid 0    pwl(0 0 1u {vdd/2})
RLP   outp vmid 1k
RLN   outn vmid 1k
CLP   outp 0    1p
CLN   outn 0    1p

XDUT inp inn outp outn iref b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 neeca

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
