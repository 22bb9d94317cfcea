* source impedances and load of the channel
rplus psrc inp 100
rminus nsrc inn 100
vreference refsrc 0 0.8
rreference refsrc ref 50
cload out 0 2p

* shunt voltage split about the common mode; a transient bench replaces the flat waveforms
vcommon cm 0 dc {vcm} pwl(0 {vcm} 1 {vcm})
vplus psrc cm dc {vs/2} pwl(0 {vs/2} 1 {vs/2})
vminus cm nsrc dc {vs/2} pwl(0 {vs/2} 1 {vs/2})
