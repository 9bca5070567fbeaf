* ==============================================================================
* nodeset.sp : start guess for operating points of a running core
* ==============================================================================

* A bandgap operating point can land in its zero-current state, and the
* xhigh_po resistors can give a false one of hundreds of volts. Every node of
* the loop gets a guess near the running point, and each bench then checks
* that TOP is up before it uses the result.
.nodeset v(xdut.gate)={vdd-1.2} v(xdut.ib)={vdd-1.1} v(xdut.nbias)=0.5
.nodeset v(xdut.a)=0.72 v(xdut.b)=0.72 v(xdut.top)=1.27 v(xdut.c)=0.71
.nodeset v(xdut.xmirror.da)=1.3 v(xdut.xmirror.db)=1.3
.nodeset v(xdut.tail)=1.16 v(xdut.d1)=0.63 v(xdut.d2)=0.63
.nodeset v(xdut.xstartup.kick)=0 v(xdut.xstartup.kickb)={vdd}
.nodeset v(xdut.out)=1.2 v(vref)=1.2

* With uic ngspice starts a nodeset node at its guess, so every one of them
* is also held to 0 V at the start of a transient. An operating point ignores
* these.
.ic v(xdut.gate)=0 v(xdut.ib)=0 v(xdut.nbias)=0
.ic v(xdut.a)=0 v(xdut.b)=0 v(xdut.top)=0 v(xdut.c)=0
.ic v(xdut.xmirror.da)=0 v(xdut.xmirror.db)=0
.ic v(xdut.tail)=0 v(xdut.d1)=0 v(xdut.d2)=0
.ic v(xdut.xstartup.kick)=0 v(xdut.xstartup.kickb)=0
.ic v(xdut.out)=0 v(vref)=0
