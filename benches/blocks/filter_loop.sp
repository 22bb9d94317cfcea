ironshunt_filter return ratio of the x-follower loop, broken at OUTFB and at DRIVE
.include benches/blocks/filter_fixture.spice
xdut vdd 0 ref out outfb cf drive drivefb ibias ironshunt_filter
iz 0 out dc 0

* tian probes, the amplifier-input side of each is the injection node
voutfb outfb out dc 0 ac 0
ioutfb 0 outfb dc 0 ac 0
vdrivefb drivefb drive dc 0 ac 0
idrivefb 0 drivefb dc 0 ac 0

.control
set noaskquit
set units = degrees

* margin at the highest falling 0 dB crossing and gain margin at the first -180 degrees
set case = zero
foreach level 0 30u
  alter iz dc = $level
  foreach probe outfb drivefb
    alter v$probe acmag = 1
    ac dec 40 10k 1g
    set run1 = $curplot
    let vinj = v($probe)
    let iinj = i(v$probe)
    alter v$probe acmag = 0
    alter i$probe acmag = 1
    ac dec 40 10k 1g
    alter i$probe acmag = 0
    let v2 = v($probe)
    let i2 = i(v$probe)
    let v1 = {$run1}.vinj
    let i1 = {$run1}.iinj
    let det = 2*(i1*v2 - v1*i2) + v1 + i2
    let t = -1/(1 - 1/det)
    let tdb = db(t)
    let tph = cph(t)
    let n = length(tdb)
    let k = 1
    let pm = 1000
    let gmar = 1000
    let fc = 0
    while k < n
      if tdb[k-1] > 0 & tdb[k] <= 0
        let share = tdb[k-1]/(tdb[k-1]-tdb[k])
        let pm = 180 + tph[k-1] + share*(tph[k]-tph[k-1])
        let fc = frequency[k-1] + share*(frequency[k]-frequency[k-1])
      end
      if tph[k-1] > -180 & tph[k] <= -180 & gmar > 999
        let gmar = -tdb[k]
      end
      let k = k + 1
    end
    let fc_mhz = real(fc)/1e6
    let pmr = real(pm)
    let gmr = real(gmar)
    let peak = vecmax(tdb)
    set name = $probe
    if $probe eq drivefb
      set name = drive
    end
    echo "peak_{$name}_db = $&peak"
    if fc_mhz > 0
      echo "pm_{$name}_deg = $&pmr"
      if gmr < 999
        echo "gm_{$name}_db = $&gmr"
      end
      echo "fu_{$name}_mhz = $&fc_mhz"
    else
      echo "no falling 0 dB crossing at the $name break ($case)"
    end
  end
  set case = full
end
.endc
.end
