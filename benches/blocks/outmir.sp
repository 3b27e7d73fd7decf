* outmir: pole 3 into the output mirror, codes 16 and 255
*==============================================================================
* outmir.sp                         output mirror block bench
*==============================================================================
.include hdr.spice
.param code=16
.include ../../cells/neeca_cmfb.sp
.include ../../cells/neeca_dac.sp
.include ../../cells/neeca_tune.sp
.include ../../cells/neeca_rail.sp
.include ../../cells/neeca_int_end.sp
.include ../../cells/neeca_outmir.sp

*---- code bits ---------------------------------------------------------------
.param b0={floor(code/1)%2}  b1={floor(code/2)%2}  b2={floor(code/4)%2}   b3={floor(code/8)%2}
.param b4={floor(code/16)%2} b5={floor(code/32)%2} b6={floor(code/64)%2} b7={floor(code/128)%2}

*---- supply, reference and bits ----------------------------------------------
VSUP vsup 0    {vdd}
RSUP vsup vdd  0.5
IREF 0    iref 10u
RREF iref 0    10meg
VB0  bs0  0    {b0*vdd}
RB0  bs0  b0   1k
VB1  bs1  0    {b1*vdd}
RB1  bs1  b1   1k
VB2  bs2  0    {b2*vdd}
RB2  bs2  b2   1k
VB3  bs3  0    {b3*vdd}
RB3  bs3  b3   1k
VB4  bs4  0    {b4*vdd}
RB4  bs4  b4   1k
VB5  bs5  0    {b5*vdd}
RB5  bs5  b5   1k
VB6  bs6  0    {b6*vdd}
RB6  bs6  b6   1k
VB7  bs7  0    {b7*vdd}
RB7  bs7  b7   1k

*---- tuning, rail and pole 3 as in neeca -------------------------------------
XDAC  iref b0 b1 b2 b3 b4 b5 b6 b7 idac irail vdd 0 neeca_dac
XTUNE iref idac vc vc vx vr vdd 0 neeca_tune
XRAIL iref irail vc rg rg vr vdd 0 neeca_rail
XP3   x3p x3n o1p o1n xop xon vc vc vx cm3 cm3 iref vr vdd 0 neeca_int_end
XOM   xop xon outp outn vc vr vdd 0 neeca_outmir

*---- pole 2's S1 in place of X2 ----------------------------------------------
XLPP o1p o1p vr  vr sky130_fd_pr__pfet_01v8_lvt w=170 l=1   ad=49.3  as=49.3  pd=340.58 ps=340.58
XLNP o1p o1p lsp 0  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.8 ad=8.7   as=8.7   pd=60.58  ps=60.58
XLTP lsp vc  0   0  sky130_fd_pr__nfet_01v8_lvt w=4.4 l=1.8 ad=1.276 as=1.276 pd=9.38   ps=9.38   m=2 mult=2
XLPN o1n o1n vr  vr sky130_fd_pr__pfet_01v8_lvt w=170 l=1   ad=49.3  as=49.3  pd=340.58 ps=340.58
XLNN o1n o1n lsn 0  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.8 ad=8.7   as=8.7   pd=60.58  ps=60.58
XLTN lsn vc  0   0  sky130_fd_pr__nfet_01v8_lvt w=4.4 l=1.8 ad=1.276 as=1.276 pd=9.38   ps=9.38   m=2 mult=2

*---- wire loads as in neeca --------------------------------------------------
CWVC vc   0 0.3p
CWVR vr   0 0.3p
CWVX vx   0 0.1p
CWXP x3p  0 40f
CWXN x3n  0 40f
CWMP xop  0 40f
CWMN xon  0 40f

*---- test currents: pole 3's input, then X_m ---------------------------------
IIN  x3n  x3p dc 0 ac 0
ITX  xon  xop dc 0 ac 0

*---- ADC driver's input, a probe in series with each load --------------------
VMID vmid 0    {vdd/2}
VAP  vmid rap  dc 0 ac 0
VAN  vmid ran  dc 0 ac 0
RLP  outp rap  1k
RLN  outn ran  1k
CLP  outp 0    1p
CLN  outn 0    1p

.control
set num_threads=1
foreach c 16 255
  alterparam code=$c
  reset

  * operating point
  op
  let ilp = (v(outp) - v(rap)) / 1k
  let iln = (v(outn) - v(ran)) / 1k
  let sink_p = @m.xom.xscp.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xom.xfkn.msky130_fd_pr__nfet_01v8_lvt[id]
  let sink_n = @m.xom.xscn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xom.xfkp.msky130_fd_pr__nfet_01v8_lvt[id]
  let sink_dc = (sink_p + sink_n) / 2
  let cm_pct = 100 * (ilp + iln) / 2 / sink_dc
  let sink_ua = 1e6 * sink_dc
  echo "OM $c cm_pct $&cm_pct"
  echo "OM $c sink_ua $&sink_ua"
  let tri = @m.xom.xitp.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xom.xitp.msky130_fd_pr__nfet_01v8_lvt[vth] - @m.xom.xitp.msky130_fd_pr__nfet_01v8_lvt[vds]
  let tri_mv = 1e3 * tri
  echo "OM $c triode_in_mv $&tri_mv"

  * saturation margin of every device between an output and a rail
  let sat = 1e3 * (@m.xom.xsnp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xom.xsnp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "OM $c sat_xsnp $&sat"
  let sat = 1e3 * (@m.xom.xscp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xom.xscp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "OM $c sat_xscp $&sat"
  let sat = 1e3 * (@m.xom.xfsp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xom.xfsp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "OM $c sat_xfsp $&sat"
  let sat = 1e3 * (@m.xom.xfkp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xom.xfkp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "OM $c sat_xfkp $&sat"
  let sat = 1e3 * (@m.xom.xsnn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xom.xsnn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "OM $c sat_xsnn $&sat"
  let sat = 1e3 * (@m.xom.xscn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xom.xscn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "OM $c sat_xscn $&sat"
  let sat = 1e3 * (@m.xom.xfsn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xom.xfsn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "OM $c sat_xfsn $&sat"
  let sat = 1e3 * (@m.xom.xfkn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xom.xfkn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "OM $c sat_xfkn $&sat"
  let sat = 1e3 * (@m.xom.xpsp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xom.xpsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "OM $c sat_xpsp $&sat"
  let sat = 1e3 * (@m.xom.xpcp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xom.xpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "OM $c sat_xpcp $&sat"
  let sat = 1e3 * (@m.xom.xpsn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xom.xpsn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "OM $c sat_xpsn $&sat"
  let sat = 1e3 * (@m.xom.xpcn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xom.xpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "OM $c sat_xpcn $&sat"

  * r_out of each output at 1 kHz, the other output held by its load
  alter vap ac = 1
  ac lin 1 1k 1k
  let rp = 1e-3 / real((v(rap) - v(outp)) / (1k * v(outp)))
  echo "OM $c rout_p_kohm $&rp"
  alter vap ac = 0
  alter van ac = 1
  ac lin 1 1k 1k
  let rn = 1e-3 / real((v(ran) - v(outn)) / (1k * v(outn)))
  echo "OM $c rout_n_kohm $&rn"
  alter van ac = 0

  * current gain from pole 3's input at 100 kHz
  alter iin ac = 1
  ac lin 1 100k 100k
  let iout = (v(outp) - v(outn)) / 2k
  let gain = mag(iout)
  let phase = 180 / pi * cph(iout)
  echo "OM $c gain_100k $&gain"
  echo "OM $c phase_100k_deg $&phase"
  alter iin ac = 0

  * X_m pole and the mirror's own gain, from a current into X_m
  alter itx ac = 1
  ac dec 40 100k 2g
  let zxm = db(v(xop) - v(xon))
  let zlim = zxm[0] - 3
  meas ac xm_pole when zxm=$&zlim fall=1
  let xm_mhz = xm_pole / 1e6
  echo "OM $c xm_pole_mhz $&xm_mhz"
  unlet xm_pole
  let mgain = mag((v(outp) - v(outn)) / 2k)
  let mgain_lf = mgain[0]
  echo "OM $c mirror_gain_100k $&mgain_lf"
  alter itx ac = 0
end
.endc
.end
