* mirrorin: NEECA DC into the output mirror's inputs after a ramp from zero
*==============================================================================
* mirrorin.sp                     DC that pole 3 delivers into the mirror
*==============================================================================
.include cells/neeca_int_end.sp
.include cells/neeca_int_mid.sp
.include cells/neeca.sp

.param code=193
.include benches/ramp.inc

*---- saved probes ------------------------------------------------------------
.save v(xdut.cm3) v(xdut.vc)
+ @m.xdut.xom.xipp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xom.xicp.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xom.xipn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xom.xicn.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
tran 20n 30u 0 20n uic

*---- current out of each input -----------------------------------------------
* The gates on X_m take no DC, so what leaves X_m towards pole 3 is the PMOS
* diode's current less the NMOS diode's, which its cascode carries.
let out_p = 1e6 * (abs(@m.xdut.xom.xipp.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xdut.xom.xicp.msky130_fd_pr__nfet_01v8_lvt[id]))
let out_n = 1e6 * (abs(@m.xdut.xom.xipn.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xdut.xom.xicn.msky130_fd_pr__nfet_01v8_lvt[id]))
let largest = (abs(out_p) + abs(out_n) + abs(abs(out_p) - abs(out_n))) / 2
let trim3 = 1e3 * (v(xdut.cm3) - v(xdut.vc))

*---- figures over the last 2 us ----------------------------------------------
meas tran out_p_ua avg out_p from=28u to=30u
meas tran out_n_ua avg out_n from=28u to=30u
meas tran out_max_ua max largest from=28u to=30u
meas tran cmi3_vc_mv avg trim3 from=28u to=30u

*---- a probe or measure that failed fails the run ----------------------------
let ran = out_p_ua + out_n_ua + out_max_ua + cmi3_vc_mv
if length(ran) > 0
  echo "mirrorin: figures measured"
else
  quit 1
end
.endc
.end
