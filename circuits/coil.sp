* ==============================================================================
* coil.sp  Constant-Q lumped model of an on-chip spiral
* ==============================================================================
* The parallel and series losses are split so that Q equals q at 2.2 GHz and
* stays within 4% of it from 1.7 to 2.7 GHz. Both resistors are noisy.

.subckt coil a b l=1n q=12
.param w0     = {2*3.14159265358979*2.2e9}
.param rpar   = {2*q*w0*l}
.param rser   = {w0*l/(2*q)}
lcoil  a  m  {l}
rpar   a  m  {rpar}
rser   m  b  {rser}
.ends coil
