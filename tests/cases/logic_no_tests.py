import functools


async def helper(dut):
    pass


@functools.cache
def startup_100mhz():
    pass
