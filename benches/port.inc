* Falspur antenna port as the bench presents it, 50 ohm and 200 fF a pad
rpadp PADP 0 50
cpadp PADP 0 200f
rpadn PADN 0 50
cpadn PADN 0 200f
