loop probe check: one-pole transconductor, output resistance, capacitive load, divider
* Analytic loop gain: T = gm Z1 beta Zb / (Ro + Zb), with Z1 = R1 || C1, Zb = CL || (Rf1 + Rf2),
* beta = Rf2 / (Rf1 + Rf2), and the probe's break between Ro and the load.
.param gm=1m r1=1meg c1=10p ro=10k cl=2p rf1=10k rf2=10k

Gm n1 0 inn 0 {gm}
R1 n1 0 {r1}
C1 n1 0 {c1}
Ebuf nb 0 n1 0 1
Ro nb outa {ro}

Vmeas outa xa 0
Vinj out xa dc 0 ac 1
Iinj 0 xa dc 0 ac 0

CL out 0 {cl}
Rf1 out inn {rf1}
Rf2 inn 0 {rf2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1k 1g
wrdata loop_toy_v.txt v(xa) v(out) i(vmeas) i(vinj)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 50 1k 1g
wrdata loop_toy_i.txt v(xa) v(out) i(vmeas) i(vinj)
.endc
.end
