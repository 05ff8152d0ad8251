* KOKSA on the bench
.csparam imic={imic}

* reference through its source resistance
vreference vref_in 0 1.2
rreference vref_in vref 1k

* preamplifier, microphone current meter and load
xdut vdd 0 vref mic out koksa
vmeter mic drain 0
cload out 0 100p
