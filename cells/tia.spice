* ----------------------------------------------------------------------------
* tia.spice    Capacitive-feedback differential TIA, loops closed
* ----------------------------------------------------------------------------
.subckt tia inp inn outp outn code0 code1 code2 code3 ib vdd vss
xcore inp inn inp inn outp outn cmc cmc svp svn svp svn code0 code1 code2 code3 ib vdd vss tia_core
.ends tia
