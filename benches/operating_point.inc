* =============================================================================
* operating_point.inc  supply, bias and DC network shared by the benches
* =============================================================================
.param ibias   = 10u
.param dvicm   = 0
.param vtarget = 0

* -----------------------------------------------------------------------------
* Supply, bias reference, output CM reference
* -----------------------------------------------------------------------------
* IBIAS is drawn from VDD so that row idd counts it.
Vdd     VDD    0      {vdd}
Ibias   VDD    IBIAS  {ibias}
Vocm    VOCM   0      {vdd/2}

* -----------------------------------------------------------------------------
* Input CM: VICM plus dvicm, through 100 GOhm noiseless conductances
* -----------------------------------------------------------------------------
Ecm     CMB    0      VICM   0      1
Vdvicm  CMREF  CMB    {dvicm}

* -----------------------------------------------------------------------------
* Differential DC servo
* -----------------------------------------------------------------------------
* An integrator on V(OUTP,OUTN) - vtarget, 1 S into 1 MF, leaking through
* 100 kOhm. Its loop through the OTA and the 10 pS conductances stays near
* 4e-6 at 10 Hz, the lowest measurement; with 10 F it was 0.34 there and
* turned the loop bench's phase at 10 Hz by 2 deg. The tanh holds the
* correction within 0.2 V, so a target the output cannot reach saturates
* the servo, not the solver.
Eerr    ERR    0      OUTP   OUTN   1
Vtgt    ERR    ERRT   {vtarget}
Gserv   SERV   0      ERRT   0      1
Cserv   SERV   0      1meg
Rserv   SERV   0      100k
Bfbp    FBP    0      V = V(CMREF) + 0.1*tanh(V(SERV)/0.2)
Bfbn    FBN    0      V = V(CMREF) - 0.1*tanh(V(SERV)/0.2)
Gfbp    FBP    INP    FBP    INP    1e-11
Gfbn    FBN    INN    FBN    INN    1e-11
