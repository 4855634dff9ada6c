Bias generator start-up and output currents
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
vdd_drv vdd_drv 0 {vdd}

* power-down released at 20 ns through a kit buffer
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
xbuf_pd pd pd_src vdd_drv 0 sg13g2_buf_1

xbias vdd 0 pd ib_vco ib_div ib_bufd ib_bufo bias

* diode-connected pMOS inputs of the receiving blocks, each with its own meter
vm_vco vdd_load load_vco dc 0
vm_div vdd_load load_div dc 0
vm_bufd vdd_load load_bufd dc 0
vm_bufo vdd_load load_bufo dc 0
xload_vco ib_vco ib_vco load_vco load_vco sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xload_div ib_div ib_div load_div load_div sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xload_bufd ib_bufd ib_bufd load_bufd load_bufd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xload_bufo ib_bufo ib_bufo load_bufo load_bufo sg13_lv_pmos w=4u l=0.5u ng=1 m=1

.control
set num_threads=1
tran 50p 1.02u 0 1n

* Measure the power-down current
meas tran ipd_core avg i(vdd) from=5n to=18n
meas tran ipd_load avg i(vdd_load) from=5n to=18n

* Measure the settled currents and power
meas tran i_vco avg i(vm_vco) from=0.9u to=1u
meas tran i_div avg i(vm_div) from=0.9u to=1u
meas tran i_bufd avg i(vm_bufd) from=0.9u to=1u
meas tran i_bufo avg i(vm_bufo) from=0.9u to=1u
meas tran icore avg i(vdd) from=0.9u to=1u
meas tran iload avg i(vdd_load) from=0.9u to=1u
let supply = v(vdd)[0]
wrdata bias_start.txt v(pd) i(vm_vco) i(vm_div) i(vm_bufd) i(vm_bufo)

* Report the output furthest from 50 uA
compose outputs values i_vco i_div i_bufd i_bufo
let deviation = abs(outputs - 50u)
let worst = 0
if deviation[1] > deviation[worst]
  let worst = 1
end
if deviation[2] > deviation[worst]
  let worst = 2
end
if deviation[3] > deviation[worst]
  let worst = 3
end
let ib_ua = 1e6 * outputs[worst]
let power_mw = -1e3 * supply * (icore + iload)
let pd_leak_na = -1e9 * (ipd_core + ipd_load)
echo "ib_ua = $&ib_ua"
echo "power_mw = $&power_mw"
echo "pd_leak_na = $&pd_leak_na"
.endc
.end
