** Multi-modulus divider

.subckt mmd vdd vss inp inn p3 p2 p1 p0 ib div_out

* first cell on the buffered VCO
xcml vdd vss inp inn mod1 p0 ib cml_p cml_n request div23_cml

* The converter inputs are crossed, so cell 1 counts falling edges of the first
* cell. Its modulus output then has two input periods to reach the first cell.
xconv vdd vss cml_n cml_p clk1 cml2cmos

* TSPC cells, the last with its modulus input held high
xcell1 vdd vss clk1 mod2 p1 clk2 mod1 div23_tspc
xcell2 vdd vss clk2 mod3 p2 clk3 mod2 div23_tspc
xcell3 vdd vss clk3 vdd p3 last mod3 div23_tspc

* retimer on cell 2's clock, on cell 1's before and after its converter, then on the buffered VCO
* Its output is the complement of the last cell's state, so div_out is high
* for the last cell's low phase.
xret vdd vss last clk2 clk1 cml_p cml_n inp inn ib ret div_retime

* output drive
xbuf div_out ret vdd vss sg13g2_buf_4
xcp_div div_out vss cparasitic C=10f

.ends mmd
