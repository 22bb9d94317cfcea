ironshunt_filter return ratio of the x-follower loop, broken at OUTFB and at DRIVE
.include benches/blocks/filter_fixture.spice
xdut vdd 0 ref out outfb cf drive drivefb ibias ironshunt_filter
iz 0 out dc 0

* tian probes, the amplifier-input side of each is the injection node
vbreak_outfb outfb out dc 0 ac 0
ibreak_outfb 0 outfb dc 0 ac 0
vbreak_drivefb drivefb drive dc 0 ac 0
ibreak_drivefb 0 drivefb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set case = zero
foreach level 0 30u
  alter iz dc = $level
  foreach node outfb drivefb
    alter vbreak_$node acmag = 1
    ac dec 40 10k 1g
    let vre = real(v($node))
    let vim = imag(v($node))
    let ire = real(i(vbreak_$node))
    let iim = imag(i(vbreak_$node))
    wrdata loop_{$node}_{$case}_voltage.txt vre vim ire iim
    alter vbreak_$node acmag = 0
    alter ibreak_$node acmag = 1
    ac dec 40 10k 1g
    let vre = real(v($node))
    let vim = imag(v($node))
    let ire = real(i(vbreak_$node))
    let iim = imag(i(vbreak_$node))
    wrdata loop_{$node}_{$case}_current.txt vre vim ire iim
    alter ibreak_$node acmag = 0
  end
  set case = full
end
.endc
.end
