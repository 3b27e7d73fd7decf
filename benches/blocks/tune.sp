* tune: static block bench of the tuning generator
*==============================================================================
* tune.sp                       tuning generator, static figures a code
*==============================================================================
* tune.py reads the OP and G3 lines of each code and prints the table.
.include hdr.spice
.param code=0
.include tune_common.inc

Vdd vdd 0 {vdd}
Iref 0 iref 10u
Vb0 vb0 0 {b0*vdd}
Vb1 vb1 0 {b1*vdd}
Vb2 vb2 0 {b2*vdd}
Vb3 vb3 0 {b3*vdd}
Vb4 vb4 0 {b4*vdd}
Vb5 vb5 0 {b5*vdd}
Vb6 vb6 0 {b6*vdd}
Vb7 vb7 0 {b7*vdd}

.control
set num_threads=1
foreach c 0 16 64 128 200 255
  alterparam code=$c
  reset
  op
  let vcc=v(vc)
  let idc=i(vdac)
  let irr=v(xtune.xa)-v(xtune.y)
  let dx=v(xtune.xa)-v(xtune.xb)
  let itune=-i(vddt)
  let ib3=-@m.xp3.msky130_fd_pr__pfet_01v8_lvt[id]
  let vxx=v(vx)
  echo "OP $c $&vcc $&idc $&irr $&dx $&itune $&ib3 $&vxx"
  ac lin 1 1k 1k
  let g3=1/real(v(x3))
  echo "G3 $c $&g3"
end
.endc
.end
