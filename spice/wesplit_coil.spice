* ------------------------------------------------------------------------------
* wesplit_coil.spice
* Lumped spiral coil with the kit's parasitics
* ------------------------------------------------------------------------------
* A coil of value l (at most 9.9 nH, the kit's largest spiral) carries the
* parasitics of a drawn spiral of its value, taken from the kit's own cells
* sky130_fd_pr__ind_05_220 (9.92 nH) and sky130_fd_pr__ind_05_125 (5.79 nH):
*
*   winding    205 fF of ind_05_220 scaled by l/9.92n, through its 9.064 ohm
*   substrate  at each end, the branch of the kit cell nearest in value:
*              357 fF and 3.67 kohm (ind_05_125) below 7.855 nH,
*              223.7 fF and 5.358 kohm (ind_05_220) above
*   series     rq, the resistance that gives a Q of q at 2.44 GHz at the
*              terminals with b and sub grounded, but never below the kit
*              spiral's own 4.118 ohm scaled by l/9.92n
*
* With Y = G + jB for the winding and substrate branches at a, the terminal
* Q of (rs + jX) in parallel with them is q when
*
*   (B + qG) rs^2 + q rs + (B + qG) X^2 - X = 0,    X = 2 pi 2.44 GHz l
*
* and rq is its positive root. Above about 8.5 nH the kit's resistance is the
* larger, so the coil's Q falls below q (7.59 at 9.9 nH for a q of 10).
* cw scales the winding capacitance alone, after rs has been set, so that a
* crossing moves the capacitance of a coil as drawn.

.subckt wesplit_coil a b sub l=1n q=10 cw=1

* ==============================================================================
* Rule at 2.44 GHz
* ==============================================================================
.param omega  = {2*3.14159265*2.44e9}
.param cwind  = {205e-15*l/9.92e-9}
.param rwind  = 9.064
.param csub   = {l < 7.855e-9 ? 357e-15 : 223.7e-15}
.param rsub   = {l < 7.855e-9 ? 3.67e3  : 5.358e3}
.param xl     = {omega*l}
.param twind  = {omega*rwind*cwind}
.param tsub   = {omega*rsub*csub}
.param gpar   = {omega*cwind*twind/(1 + twind*twind) + omega*csub*tsub/(1 + tsub*tsub)}
.param bpar   = {omega*cwind/(1 + twind*twind) + omega*csub/(1 + tsub*tsub)}
.param aq     = {bpar + q*gpar}
.param rq     = {(sqrt(q*q - 4*aq*(aq*xl*xl - xl)) - q)/(2*aq)}
.param rkit   = {4.118*l/9.92e-9}
.param rs     = {max(rq, rkit)}

* ==============================================================================
* Winding
* ==============================================================================
L1 a mid {l}
R1 mid b {rs}
RW a wind {rwind}
CW wind b {cwind*cw}

* ==============================================================================
* Substrate
* ==============================================================================
CSA a suba {csub}
RSA suba sub {rsub}
CSB b subb {csub}
RSB subb sub {rsub}

.ends wesplit_coil
