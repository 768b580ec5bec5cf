* Sahna mirror bench: core current against the reference, bias loop gain
* ==============================================================================
* mirror.sp  Core current ratio and loop gain of the replica bias
* ==============================================================================

.include ../circuits/coil.sp
.include ../circuits/route.sp
.include ../circuits/lna_core.sp
.include ../circuits/bank_in.sp
.include ../circuits/bank_out.sp
.include ../circuits/bias.sp
.include ../circuits/sahna_lna.sp

* ------------------------------------------------------------------------------
* Supply, reference, code 0 and ports
* ------------------------------------------------------------------------------
vdd     vdd     0      {vdd}
iref    vdd     refin  dc 100u
vref    refin   iref   0
vb0     b0      0      0
vb1     b1      0      0
vb2     b2      0      0
rsource rf_in   0      50
rload   rf_out  0      200
cmixer  rf_out  0      300f

xdut    rf_in   rf_out vdd 0 iref b0 b1 b2 sahna_lna

* current half of the loop probe, into M3's gates beside vloop
iloop   0       xdut.xbias.gm  dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* core current in the load coil's winding
op
let core_a      = l.xdut.xld.lcoil#branch
let reference_a = i(vref)
let headroom_v  = v(vdd) - v(iref)
wrdata mirror_op.txt core_a reference_a headroom_v
destroy all

* loop gain, voltage run
alter @v.xdut.xbias.vloop[acmag] = 1
ac dec 20 1e3 1e11
let source_re = real(v(xdut.xbias.g))
let source_im = imag(v(xdut.xbias.g))
let load_re   = real(v(xdut.xbias.gm))
let load_im   = imag(v(xdut.xbias.gm))
wrdata mirror_voltage.txt source_re source_im load_re load_im
destroy all

* loop gain, current run
alter @v.xdut.xbias.vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 20 1e3 1e11
let probe_re = real(i(v.xdut.xbias.vloop))
let probe_im = imag(i(v.xdut.xbias.vloop))
wrdata mirror_current.txt probe_re probe_im
.endc
.end
