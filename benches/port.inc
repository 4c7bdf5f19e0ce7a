* Falspur pins as the bench presents them: trigger source and antenna port
* trigger through 50 ohm
rtrig trigsrc TRIG 50

* port, 50 ohm and 200 fF a pad
rpadp PADP 0 50
cpadp PADP 0 200f
rpadn PADN 0 50
cpadn PADN 0 200f
