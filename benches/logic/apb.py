"""APB transfers on the logic's register port"""

from cocotb.triggers import ReadOnly, RisingEdge


async def transfer(dut, address, data=None):
    """Run one APB transfer on pclk, a write when data is given; return prdata."""
    await RisingEdge(dut.pclk)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = int(data is not None)
    dut.paddr.value = address
    if data is not None:
        dut.pwdata.value = data
    await RisingEdge(dut.pclk)
    dut.penable.value = 1
    await ReadOnly()
    read = int(dut.prdata.value)
    await RisingEdge(dut.pclk)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    return read


async def apb_write(dut, address, data):
    await transfer(dut, address, data)


async def apb_read(dut, address):
    return await transfer(dut, address)
