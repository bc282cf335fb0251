* ind_q10: lumped on-chip inductor for Pohreu, Q of 10 at fq (2.45 GHz; 5.8 GHz in the 5 GHz
* variant, pohreu5). The kit has no inductor model in ngspice and Magic extracts no inductance, so
* Lg, Ls and L1 stay outside the drawn core as this model: an ideal L in series with
* R = 2*pi*fq*l/10, which is the loss of a Q-10 spiral at the band centre (a series R gives
* Q = w*l/R, so Q rises with frequency in this model; the band is narrow).
.subckt ind_q10 A B l=1n fq=2.45e9
L1 A N1 {l}
R1 N1 B {2*3.14159265358979*fq*l/10}
.ends ind_q10
