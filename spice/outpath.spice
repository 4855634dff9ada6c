** Output clock path

.subckt outpath vdd vss tank_p tank_n ib en rst clk_out

* buffer the tank
xbuf vdd vss tank_p tank_n ib cml_p cml_n cml_buf
xcp_cml_p cml_p vss cparasitic C=8f
xcp_cml_n cml_n vss cparasitic C=8f

* convert to full swing
xconv vdd vss cml_p cml_n clk cml2cmos

* gate and drive
xgate vdd vss clk en rst gclk clkgate
xdrv vdd vss gclk clk_out outdrv

.ends outpath
