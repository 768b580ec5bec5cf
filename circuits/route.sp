* ==============================================================================
* route.sp  Strip of metal5 over metal4 between a block and a coil
* ==============================================================================
* Both metals carry the current, joined by via4 along the whole run. The
* inductance is the partial self-inductance of a flat strip,
* 0.2 len (ln(2 len/(width + 2.5 um)) + 0.5 + 0.2235 (width + 2.5 um)/len) nH
* with len in mm, where 2.5 um is the stack's height. The capacitance to
* the substrate is metal4's, 8.42 aF/um2 and 36.68 aF/um of edge, from the
* kit's Magic technology file, half at each end.

.subckt route a b vss len=100 width=10
.param height = 2.5
.param lstrip = {0.2e-12*len*(ln(2*len/(width + height)) + 0.5 + 0.2235*(width + height)/len)}
.param chalf  = {(8.42e-18*width*len + 36.68e-18*2*len)/2}
rm4    a      m      sky130_fd_pr__res_generic_m4  w={width} l={len}
rm5    a      m      sky130_fd_pr__res_generic_m5  w={width} l={len}
lstrip m      b      {lstrip}
ca     a      vss    {chalf}
cb     b      vss    {chalf}
.ends route
