* NEECA start-up on the vc-forced top (deliberate test bug)
*==============================================================================
* startup_vcforced.sp                  start-up bench on the vc-forced test top
*==============================================================================
* Deliberate test bug. Below this header the deck is benches/startup.sp with the top's include
* and the parameter vcfrac changed. Both vcfrac = 1 and 0 must fail the 2 % replica row.

.include cells/neeca_int_end.sp
.include cells/neeca_int_mid.sp
.include tests/cases/neeca_vcforced.sp

.param code=16
* forced vc as a share of vdd
.param vcfrac=1
.include benches/ramp.inc

*---- saved vectors -----------------------------------------------------------
* A probe that names no device is an ngspice error and voids the run. Poles 1-3
* are drawn, so I_B and their triode margins come from startup_post.py's DC run
* of this deck with their schematics; the record here holds the other blocks.
.save v(xdut.vc) v(xdut.vx) v(xdut.vr) v(inp) v(inn) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n)
+ v(xdut.xtune.xa) v(xdut.xtune.xb) v(xdut.xtune.y)
+ @m.xdut.xtune.xna.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xtune.xnb.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xtune.xd1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdac.xs0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac.xs1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdac.xs2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac.xs3.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdac.xs4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac.xs5.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdac.xs6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac.xs7.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xom.xitp.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xom.xitp.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xom.xitp.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xdut.xom.xstp.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xom.xstp.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xom.xstp.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xdut.xtune.xta.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xtune.xta.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xtune.xta.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xdut.xrail.xrt.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xrail.xrt.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xrail.xrt.msky130_fd_pr__nfet_01v8_lvt[vds]

.control
set num_threads=1
tran 20n 40u 0 20n uic
set wr_singlescale
set wr_vecnames

*---- waveforms ---------------------------------------------------------------
let vc = v(xdut.vc)
let vx = v(xdut.vx)
let vr = v(xdut.vr)
let x1p = v(inp)
let x1n = v(inn)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let x3p = v(xdut.x3p)
let x3n = v(xdut.x3n)
let xa = v(xdut.xtune.xa)
let xb = v(xdut.xtune.xb)
let y = v(xdut.xtune.y)
let ira = @m.xdut.xtune.xna.msky130_fd_pr__nfet_01v8_lvt[id]
let irb = @m.xdut.xtune.xnb.msky130_fd_pr__nfet_01v8_lvt[id]
let idiode = @m.xdut.xtune.xd1.msky130_fd_pr__pfet_01v8_lvt[id]
let idac = @m.xdut.xdac.xs0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdac.xs1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdac.xs2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdac.xs3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdac.xs4.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdac.xs5.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdac.xs6.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdac.xs7.msky130_fd_pr__nfet_01v8[id]
wrdata startup.txt vc vx vr x1p x1n x2p x2n x3p x3n xa xb y ira irb idiode idac

*---- triode record -----------------------------------------------------------
let om_in_vgs = @m.xdut.xom.xitp.msky130_fd_pr__nfet_01v8_lvt[vgs]
let om_in_vth = @m.xdut.xom.xitp.msky130_fd_pr__nfet_01v8_lvt[vth]
let om_in_vds = @m.xdut.xom.xitp.msky130_fd_pr__nfet_01v8_lvt[vds]
let om_sink_vgs = @m.xdut.xom.xstp.msky130_fd_pr__nfet_01v8_lvt[vgs]
let om_sink_vth = @m.xdut.xom.xstp.msky130_fd_pr__nfet_01v8_lvt[vth]
let om_sink_vds = @m.xdut.xom.xstp.msky130_fd_pr__nfet_01v8_lvt[vds]
let tune_vgs = @m.xdut.xtune.xta.msky130_fd_pr__nfet_01v8_lvt[vgs]
let tune_vth = @m.xdut.xtune.xta.msky130_fd_pr__nfet_01v8_lvt[vth]
let tune_vds = @m.xdut.xtune.xta.msky130_fd_pr__nfet_01v8_lvt[vds]
let rail_vgs = @m.xdut.xrail.xrt.msky130_fd_pr__nfet_01v8_lvt[vgs]
let rail_vth = @m.xdut.xrail.xrt.msky130_fd_pr__nfet_01v8_lvt[vth]
let rail_vds = @m.xdut.xrail.xrt.msky130_fd_pr__nfet_01v8_lvt[vds]
wrdata startup_triode.txt om_in_vgs om_in_vth om_in_vds om_sink_vgs om_sink_vth om_sink_vds tune_vgs tune_vth tune_vds rail_vgs rail_vth rail_vds
.endc
.end
