* INITIAL STATE
* Both integrators start at zero instead of the rails where a plain operating point leaves
* them, so the loop settles within a few cycles and the record can start at cycle 20.
.ic v(xdut.x1p)=0.6 v(xdut.x1n)=0.6 v(xdut.yp)=0.6 v(xdut.yn)=0.6
