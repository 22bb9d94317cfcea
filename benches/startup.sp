ironshunt start-up from a 1 us and a 1 ms supply ramp with 30 mV at the input
.include ip/ironshunt.spice
.param vcm=0.8

* two channels, each with its own supply, reference and inputs
.subckt ramped vdd ref out
xdut vdd 0 inp inn ref out ironshunt
vplus psrc 0 {vcm + 15m}
vminus nsrc 0 {vcm - 15m}
rplus psrc inp 100
rminus nsrc inn 100
vreference refsrc 0 0.8
rreference refsrc ref 50
cload out 0 2p
.ends ramped

xfast vdd_fast ref_fast out_fast ramped
vsupply_fast vdd_fast 0 pwl(0 0 1u {vdd})
xslow vdd_slow ref_slow out_slow ramped
vsupply_slow vdd_slow 0 pwl(0 0 1m {vdd})

.control
save v(out_fast) v(ref_fast) v(out_slow) v(ref_slow)
tran 10n 1.04m 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata startup_fast.txt v(out_fast) v(ref_fast)
wrdata startup_slow.txt v(out_slow) v(ref_slow)
.endc
.end
