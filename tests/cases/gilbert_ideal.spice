* ideal multiplier with the gilbert cell's pins: I(OUTP) - I(OUTN) = K*(XP - XN + XOS)*(QP - QN)
* a known x offset XOS for the x-offset bench's tests; NOX = 1 removes the x term
.param xos=0 nox=0
.subckt gilbert VDD VSS XP XN QP QN OUTP OUTN IB
RIB VDD IB 100k
BP OUTP VSS I = 1e-3*((1-nox)*(v(XP)-v(XN)) + xos)*(v(QP)-v(QN))
BN OUTN VSS I = -1e-3*((1-nox)*(v(XP)-v(XN)) + xos)*(v(QP)-v(QN))
.ends gilbert
