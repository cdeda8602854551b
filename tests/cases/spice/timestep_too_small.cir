* erta timestep too small
* B1 feeds v(a)^2 into C1, so v(a) follows 1/(t0 - t) and runs to infinity
* at a finite time. The step shrinks towards that time until ngspice stops
* with "Timestep too small".
B1 0 a I=v(a)*v(a)
C1 a 0 1p
R1 a 0 1e12
V1 s 0 pwl(0 0 1n 1)
R2 s a 1meg
.tran 1p 10n
.end
