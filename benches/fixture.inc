* Falspur bench fixture: package, trim, trigger and port loads
.include cells/falspur.sp

.include benches/port.inc

* package
lpkg vext vpkg 1n
rpkg vpkg VDD 0.5

* trim code through 1 kohm, high at the external supply

etrim2 trim2src 0 vext 0 {floor(code/4)}
etrim1 trim1src 0 vext 0 {floor(code/2)-2*floor(code/4)}
etrim0 trim0src 0 vext 0 {code-2*floor(code/2)}
rtrim2 trim2src TRIM2 1k
rtrim1 trim1src TRIM1 1k
rtrim0 trim0src TRIM0 1k

xdut TRIG IBIAS TRIM2 TRIM1 TRIM0 PADP PADN VDD 0 falspur
