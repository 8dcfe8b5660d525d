* ra_cl output CM recovery from a current kick into both outputs
* =============================================================================
* kick.sp  CM current pulse into both outputs at the operating point
* =============================================================================
.include benches/operating_point.inc
.param ikick = 50u
.param tkick = 1u

* -----------------------------------------------------------------------------
* Closed-loop gain-2 network
* -----------------------------------------------------------------------------
Vdiff   VD     0      0
Esp     SRCP   CMREF  VD     0      0.5
Esn     SRCN   CMREF  VD     0      -0.5
Csp     SRCP   INP    {csamp}
Csn     SRCN   INN    {csamp}
Cfp     OUTP   INN    {cfb}
Cfn     OUTN   INP    {cfb}
Clp     OUTP   0      {cload}
Cln     OUTN   0      {cload}
Xdut    VDD 0 INP INN VICM OUTP OUTN OUTP OUTN VOCM IBIAS ra_cl

* -----------------------------------------------------------------------------
* Kick
* -----------------------------------------------------------------------------
* ikick into each output for 2 ns from 5 ns, 0.1 ns edges. The source's
* current is written beside the outputs, so the pulse's end is read from
* the waveform.
Ikp     0      OUTP   pulse(0 {ikick} 5n 0.1n 0.1n 2n 1)
Ikn     0      OUTN   pulse(0 {ikick} 5n 0.1n 0.1n 2n 1)

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.save time v(outp) v(outn) v(vocm) @ikp[current]
.tran 0.1n {tkick}

.control
set noaskquit
run
write kick.raw
.endc
.end
