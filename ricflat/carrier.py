"""Carrier frequency of one part: untrimmed at code 16, and after the production trim."""

from ricflat import measure, spice, trim

SETTLE_S = 2e-6
PERIODS = 2
LOWEST_HZ = 0.8e6  # below the untrimmed window, at code 16
TRIM_TEMP = 27
TRIM_VDD = 1.2


def stop_time(code):
    """Transient length that holds PERIODS whole periods after SETTLE_S at the slowest carrier for the code."""
    lowest = LOWEST_HZ * (trim.FIXED_UNITS + code) / (trim.FIXED_UNITS + trim.UNTRIMMED_CODE)
    return SETTLE_S + (PERIODS + 1) / lowest


def frequency(name, code, temp, vdd, vctrl=0.55):
    """Carrier frequency in Hz at a code, from the analog blocks started at their operating point."""
    return frequencies(name, [code], temp, vdd, vctrl)[0]


def frequencies(name, codes, temp, vdd, vctrl=0.55):
    """Carrier frequency in Hz at each code in turn, from one transient of the analog blocks started at their
    operating point at code 16.

    Each code holds for stop_time(code), and its periods are taken from SETTLE_S after its step. pwmlatch only gates
    clk, so the carrier is run without it, with kit inverters for its inputs; the top bench holds the whole circuit's
    carrier as well."""
    starts, stop = [], 0.0
    for code in codes:
        starts.append(stop)
        stop += stop_time(code)
    body = spice.stimulus(codes[0], vctrl, steps=list(zip(starts, codes)), analog=True) + (
        f".tran 2n {stop:.3e}\n"
        ".control\nrun\n"
        f"wrdata {name}.txt v(clk)\n"
        ".endc\n")
    spice.run(name, body, temp=temp, vdd=vdd)
    wave = spice.waves(name, ["clk"])
    found = []
    for start, end in zip(starts, starts[1:] + [stop]):
        inside = [index for index, moment in enumerate(wave["time"]) if start <= moment <= end]
        time = [wave["time"][index] for index in inside]
        clk = [wave["clk"][index] for index in inside]
        found.append(measure.frequency(time, clk, vdd / 2, start=start + SETTLE_S, count=PERIODS))
    return found
