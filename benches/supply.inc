* Falspur supply package and trim code, as every bench presents them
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
