VCO tuning curves on the bias block with the divider and output loads

.include $ROOT/spice/coil.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies, moved together for the pushing runs
vddv vddv 0 {vdd}
vddb vddb 0 {vdd}
vddd vddd 0 {vdd}
vddi vddi 0 {vdd}
vddl vddl 0 {vdd}

* Bias block, enabled through a kit buffer
vpd pd_src 0 0
xbpd pd pd_src vddl 0 sg13g2_buf_1
xbias vddi 0 pd ib_vco ib_div ib_bufd ib_bufo bias

* Tuning voltage through the filter's shunt capacitor
vvt vts 0 0.3
rvt vts vtune 100
cvt vtune 0 3.2p

* Band bits through kit buffers
vs4 s4 0 0
vs3 s3 0 0
vs2 s2 0 0
vs1 s1 0 0
vs0 s0 0 0
xb4 band4 s4 vddl 0 sg13g2_buf_1
xb3 band3 s3 vddl 0 sg13g2_buf_1
xb2 band2 s2 vddl 0 sg13g2_buf_1
xb1 band1 s1 vddl 0 sg13g2_buf_1
xb0 band0 s0 vddl 0 sg13g2_buf_1

* Oscillator, coil and tank routes
xvco vddv 0 vtune band4 band3 band2 band1 band0 ib_vco tank_p tank_n vco
xcoil tank_p tank_n ct 0 coil
xw_tank_p tank_p 0 cparasitic C=10f
xw_tank_n tank_n 0 cparasitic C=10f

* Divider path into the first cell and its converter
* The first cell divides by two, with its modulus and ratio inputs held low.
* The TSPC cells behind the converter are left out, because they do not load
* the tank and their dynamic nodes can stop the operating point.
xbufd vddb 0 tank_p tank_n ib_bufd div_p div_n cml_buf
xw_div_p div_p 0 cparasitic C=8f
xw_div_n div_n 0 cparasitic C=8f
vlow low_src 0 0
xbmod modin low_src vddl 0 sg13g2_buf_1
xbp0 p0 low_src vddl 0 sg13g2_buf_1
xcml vddd 0 div_p div_n modin p0 ib_div cml_p cml_n modout div23_cml
xconvd vddd 0 cml_n cml_p clk1 cml2cmos
xw_clk1 clk1 0 cparasitic C=5f

* Output path into its converter
xbufo vddb 0 tank_p tank_n ib_bufo out_p out_n cml_buf
xw_out_p out_p 0 cparasitic C=8f
xw_out_n out_n 0 cparasitic C=8f
xconvo vddd 0 out_p out_n clk cml2cmos
xw_clk clk 0 cparasitic C=5f

* Start from a small kick at the running common mode. A kick from the DC
* operating point disturbs the AC-coupled bias nodes, which then take tens of
* ns to settle, while this start is settled within 2 ns.
.ic v(tank_p)={0.42*vdd+0.05} v(tank_n)={0.42*vdd-0.05}

.tran 6p 3.9n

* Go straight to gmin stepping at each point's operating point.
* The direct Newton attempt ran to its 100 iterations and failed at every one.
.options noopiter

.control
set num_threads=1
option method=trap
save tank_p tank_n div_p div_n xvco.tail vddv vddv#branch vddb#branch

* Queue both ends of vtune for every band
let nb = 32
let np = 5
let nq = nb*np + 2
let jb = vector(nq)*0
let jk = vector(nq)*0
let js = vector(nq)*0
let nj = 0
let b = 0
while b < nb
  let jb[nj] = b
  let jk[nj] = 0
  let jb[nj+1] = b
  let jk[nj+1] = np - 1
  let nj = nj + 2
  let b = b + 1
end
let nends = nj

let fq = vector(nb*np)*0
let amp = vector(nb)*0 + 1e3
let head = vector(nb)*0 + 1e3
let swing = vector(nb)*0
let pvco = vector(nb)*0
let pbuf = vector(nb)*0
let used = vector(nb)*0
let fpush = vector(2)*0
let vpush = vector(2)*0
let npoints = 0
let pushband = -1
echo "band vtune frequency" > vco_table.txt

* Read the supply of this corner
op
set opplot = $curplot
let vs = v(vddv)
set svs = "$&vs"
setplot const
destroy $opplot
let vsup = $svs
let vspan = vsup - 0.6

* Run each queued point from a fresh start
let j = 0
while j < nj
  let b = jb[j]
  let k = jk[j]
  let vtk = 0.3 + k*vspan/4
  let vsk = vsup + js[j]
  let bit4 = vsup*floor(b/16)
  let bit3 = vsup*(floor(b/8) - 2*floor(b/16))
  let bit2 = vsup*(floor(b/4) - 2*floor(b/8))
  let bit1 = vsup*(floor(b/2) - 2*floor(b/4))
  let bit0 = vsup*(b - 2*floor(b/2))
  alter vvt dc = $&vtk
  alter vs4 dc = $&bit4
  alter vs3 dc = $&bit3
  alter vs2 dc = $&bit2
  alter vs1 dc = $&bit1
  alter vs0 dc = $&bit0
  alter vddv dc = $&vsk
  alter vddb dc = $&vsk
  alter vddd dc = $&vsk
  alter vddi dc = $&vsk
  alter vddl dc = $&vsk
  run
  set runplot = $curplot
  let vd = v(tank_p) - v(tank_n)
  let vo = v(div_p) - v(div_n)
  let hd = v(vddv) - v(xvco.tail)

  * Measure frequency, swing, tail headroom and supply current
  let ta = -1
  let tb = -1
  let am = -1
  let sw = -1
  let hr = -1
  let iv = 1
  let ib = 1
  meas tran ta when vd=0 td=2n rise=1
  meas tran tb when vd=0 td=2n rise=5
  meas tran am max vd from=2n to=3.9n
  meas tran sw max vo from=2n to=3.9n
  meas tran hr avg hd from=2n to=3.9n
  meas tran iv avg i(vddv) from=2n to=3.9n
  meas tran ib avg i(vddb) from=2n to=3.9n
  let fk = 0
  if ta > 0 and tb > ta
    let fk = 4/(tb-ta)
  end
  let pv = -iv*vsk*1e3
  let pb = -ib*vsk*1e3
  set sf = "$&fk"
  set sam = "$&am"
  set shr = "$&hr"
  set ssw = "$&sw"
  set spv = "$&pv"
  set spb = "$&pb"
  echo "band $&b vtune $&vtk vdd $&vsk frequency $&fk amplitude $&am headroom $&hr buffer swing $&sw"

  * Store the point in the constant plot
  setplot const
  destroy $runplot
  let npoints = npoints + 1
  if j < nj - 2 or pushband < 0
    let fq[b*np+k] = $sf
    if $sam < amp[b]
      let amp[b] = $sam
    end
    if $shr < head[b]
      let head[b] = $shr
    end
    if k = 0
      let pvco[b] = $spv
      let pbuf[b] = $spb
    end
    if k = np - 1
      let swing[b] = $ssw
    end
    echo "$&b $&vtk $sf" >> vco_table.txt
  else
    let fpush[j-nj+2] = $sf
    let vpush[j-nj+2] = vsk
  end
  let j = j + 1

  * Queue the middle steps for the bands that reach 3.15 to 3.23 GHz
  if j = nends
    let b = 0
    while b < nb
      if fq[b*np+np-1] >= 3.15e9 and fq[b*np] <= 3.23e9
        let used[b] = 1
        let k = 1
        while k < np - 1
          let jb[nj] = b
          let jk[nj] = k
          let nj = nj + 1
          let k = k + 1
        end
      end
      let b = b + 1
    end
  end

  * Queue two supplies 30 mV apart at the band nearest 3.2 GHz at mid-range
  if j = nj and pushband < 0
    let best = 1e20
    let b = 0
    while b < nb
      if used[b] > 0
        let dist = abs(fq[b*np+2] - 3.2e9)
        if dist < best
          let best = dist
          let pushband = b
        end
      end
      let b = b + 1
    end
    if pushband >= 0
      let jb[nj] = pushband
      let jk[nj] = 2
      let js[nj] = -0.03
      let jb[nj+1] = pushband
      let jk[nj+1] = 2
      let js[nj+1] = 0.03
      let nj = nj + 2
    end
  end
end

* Count missing measures
let bad = 0
let n = 0
while n < nb
  if fq[n*np] <= 0 or fq[n*np+np-1] <= 0 or amp[n] <= 0 or amp[n] > 10 or head[n] <= 0 or head[n] > 10
    let bad = bad + 1
  end
  if swing[n] <= 0 or pvco[n] <= 0 or pbuf[n] <= 0
    let bad = bad + 1
  end
  if used[n] > 0
    let k = 1
    while k < np - 1
      if fq[n*np+k] <= 0
        let bad = bad + 1
      end
      let k = k + 1
    end
  end
  let n = n + 1
end
if nj = nends
  let bad = bad + 1
  echo "no band reaches 3.15 to 3.23 GHz"
end
if pushband < 0 or fpush[0] <= 0 or fpush[1] <= 0
  let bad = bad + 1
  echo "no pushing measure"
end
if npoints < nj
  let bad = bad + 1
end

* Reduce to figures
let ov = 1e20
let stepmax = -1e20
let stepmin = 1e20
let kavgmin = 1e20
let kavgmax = -1e20
let kmin = 1e20
let kmax = -1e20
let nuse = 0
let b = 0
while b < nb
  let ka = (fq[b*np+np-1] - fq[b*np])/vspan
  if ka < kavgmin
    let kavgmin = ka
  end
  if ka > kavgmax
    let kavgmax = ka
  end
  if b < nb - 1
    let o = fq[b*np+np-1] - fq[(b+1)*np]
    if o < ov
      let ov = o
    end
    let stlo = (fq[(b+1)*np] - fq[b*np])/fq[b*np]
    let sthi = (fq[(b+1)*np+np-1] - fq[b*np+np-1])/fq[b*np+np-1]
    if stlo > stepmax
      let stepmax = stlo
    end
    if sthi > stepmax
      let stepmax = sthi
    end
    if stlo < stepmin
      let stepmin = stlo
    end
    if sthi < stepmin
      let stepmin = sthi
    end
  end
  if used[b] > 0
    let nuse = nuse + 1
    let k = 0
    while k < np - 1
      let slope = (fq[b*np+k+1] - fq[b*np+k])/(vspan/(np - 1))
      if slope < kmin
        let kmin = slope
      end
      if slope > kmax
        let kmax = slope
      end
      let k = k + 1
    end
  end
  let b = b + 1
end

let f_low_ghz = fq[0]/1e9
let f_high_ghz = fq[(nb-1)*np+np-1]/1e9
let overlap_mhz = ov/1e6
let kvco_min_mhz_v = kmin/1e6
let kvco_max_mhz_v = kmax/1e6
let kvco_band_min_mhz_v = kavgmin/1e6
let kvco_band_max_mhz_v = kavgmax/1e6
let band_step_max_pct = stepmax*100
let band_step_min_pct = stepmin*100
let power_mw = vecmax(pvco)
let buf_power_mw = vecmax(pbuf)
let swing_v = vecmin(swing)
let amplitude_v = vecmin(amp)
let tail_headroom_v = vecmin(head)
let pushing_mhz_v = (fpush[1] - fpush[0])/(vpush[1] - vpush[0])/1e6

* Print the figures only when every measure succeeded
if bad > 0
  echo "measure_failures = $&bad"
else
  echo "f_low_ghz = $&f_low_ghz"
  echo "f_high_ghz = $&f_high_ghz"
  echo "overlap_mhz = $&overlap_mhz"
  echo "kvco_min_mhz_v = $&kvco_min_mhz_v"
  echo "kvco_max_mhz_v = $&kvco_max_mhz_v"
  echo "kvco_band_min_mhz_v = $&kvco_band_min_mhz_v"
  echo "kvco_band_max_mhz_v = $&kvco_band_max_mhz_v"
  echo "band_step_max_pct = $&band_step_max_pct"
  echo "band_step_min_pct = $&band_step_min_pct"
  echo "bands_in_use = $&nuse"
  echo "power_mw = $&power_mw"
  echo "buf_power_mw = $&buf_power_mw"
  echo "swing_v = $&swing_v"
  echo "amplitude_v = $&amplitude_v"
  echo "tail_headroom_v = $&tail_headroom_v"
  echo "pushing_band = $&pushband"
  echo "pushing_mhz_v = $&pushing_mhz_v"
end
.endc

.end
