* warpnotch held DAC state

* Hold the quantiser in a state that occurs in operation. With the clock low the
* set-reset latch and both retiming slaves are bistable, and a plain operating
* point leaves them metastable or alike. The operating point is therefore found by
* a transient from these initial conditions (optran in the deck's control block).
* outstate = 1 leaves out high and qb low.
.param outstate=1
.ic v(out)={vdd*outstate} v(xdut.qb)={vdd*(1-outstate)}
+ v(xdut.xlat.outa)={vdd} v(xdut.xlat.outb)={vdd} v(xdut.xlat.xa)=0 v(xdut.xlat.xb)=0
+ v(xdut.xlat.dec)={vdd*(1-outstate)} v(xdut.xlat.decb)={vdd*outstate}
+ v(xdut.xlat.pm)={vdd*(1-outstate)} v(xdut.xlat.pmb)={vdd*outstate} v(xdut.xlat.pmf)={vdd*(1-outstate)}
+ v(xdut.xlat.ps)={vdd*(1-outstate)} v(xdut.xlat.psb)={vdd*outstate} v(xdut.xlat.psf)={vdd*(1-outstate)}
+ v(xdut.xlat.nm)={vdd*outstate} v(xdut.xlat.nmb)={vdd*(1-outstate)} v(xdut.xlat.nmf)={vdd*outstate}
+ v(xdut.xlat.ns)={vdd*outstate} v(xdut.xlat.nsb)={vdd*(1-outstate)} v(xdut.xlat.nsf)={vdd*outstate}
