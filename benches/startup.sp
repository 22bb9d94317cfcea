ironshunt start-up from a 1 us and a 1 ms supply ramp with 30 mV at the input
.include ip/ironshunt.spice
.param vcm=0.8

* two channels, each with its own supply, reference and inputs
xfast vdd_fast 0 inp_fast inn_fast ref_fast out_fast ironshunt
vsupply_fast vdd_fast 0 pwl(0 0 1u {vdd})
vplus_fast psrc_fast 0 {vcm + 15m}
vminus_fast nsrc_fast 0 {vcm - 15m}
rplus_fast psrc_fast inp_fast 100
rminus_fast nsrc_fast inn_fast 100
vreference_fast refsrc_fast 0 0.8
rreference_fast refsrc_fast ref_fast 50
cload_fast out_fast 0 2p

xslow vdd_slow 0 inp_slow inn_slow ref_slow out_slow ironshunt
vsupply_slow vdd_slow 0 pwl(0 0 1m {vdd})
vplus_slow psrc_slow 0 {vcm + 15m}
vminus_slow nsrc_slow 0 {vcm - 15m}
rplus_slow psrc_slow inp_slow 100
rminus_slow nsrc_slow inn_slow 100
vreference_slow refsrc_slow 0 0.8
rreference_slow refsrc_slow ref_slow 50
cload_slow out_slow 0 2p

.control
save v(out_fast) v(ref_fast) v(out_slow) v(ref_slow)
tran 10n 1.04m 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata startup_fast.txt v(out_fast) v(ref_fast)
wrdata startup_slow.txt v(out_slow) v(ref_slow)
.endc
.end
