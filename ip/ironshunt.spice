.subckt ironshunt VDD VSS INP INN REF OUT
xbias VDD VSS ib_sense ib_filter ironshunt_bias
xsense VDD VSS INP INN REF OUT xs xs ib_sense ironshunt_sense
xfilter VDD VSS REF OUT OUT cf drive drive ib_filter ironshunt_filter
.ends ironshunt
