* ideal stand-in for ra_cl, same pins, no node SU
* =============================================================================
* ideal_ra_cl.spice  ra_cl of ideal sources for the start-up benches
* =============================================================================
* Every watched node but SU sits at a fixed share of the supply. Each
* output is VOCM plus 50 times the input difference behind 20 kOhm, so a
* kick into both outputs decays with the loads in a few tens of ns. A trace
* of the supply on OUTP keeps the ol bench's supply gain above zero.
.subckt ra_cl VDD VSS INP INN VICM OUTP OUTN SNSP SNSN VOCM IBIAS
Rb      IBIAS  VSS    10k
Bvbp    VBP    VSS    V = 0.55 * V(VDD, VSS)
Bvbpc   VBPC   VSS    V = 0.35 * V(VDD, VSS)
Bvbnc   VBNC   VSS    V = 0.70 * V(VDD, VSS)
Bxp     XP     VSS    V = 0.45 * V(VDD, VSS)
Bxn     XN     VSS    V = 0.45 * V(VDD, VSS)
Btail   TAIL   VSS    V = 0.70 * V(VDD, VSS)
Bg2     G2     VSS    V = 0.65 * V(VDD, VSS)
Bg4     G4     VSS    V = 0.55 * V(VDD, VSS)
Bvicm   VICM   VSS    V = 0.35 * V(VDD, VSS)
Bop     DP     VSS    V = V(VOCM, VSS) + 50 * V(INP, INN) + 1e-4 * V(VDD, VSS)
Bon     DN     VSS    V = V(VOCM, VSS) - 50 * V(INP, INN)
Rop     DP     OUTP   20k
Ron     DN     OUTN   20k
.ends ra_cl
