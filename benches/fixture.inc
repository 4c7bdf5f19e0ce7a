* Falspur bench fixture: package, trim, trigger and port loads
.include cells/falspur.sp
.include benches/supply.inc
.include benches/port.inc

* trigger through 50 ohm
rtrig trigsrc TRIG 50

xdut TRIG IBIAS TRIM2 TRIM1 TRIM0 PADP PADN VDD 0 falspur
