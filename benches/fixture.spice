* KOKSA on the bench
.csparam imic={imic}

* reference through its source resistance
vreference vref_in 0 1.2
rreference vref_in vref 1k

* microphone current meter and load
vmeter mic drain 0
cload out 0 100p
