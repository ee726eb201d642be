"""Residue gain at 0 and 70 C with the trim code found at 27 C."""


from pemtrix import ngspice, ra_bench, residue, trim
from pemtrix.ra_gain import CODE_POINTS, LSB1, search_codes


def gain_at(corner, code, temp):
    points = [p * LSB1 for p in CODE_POINTS]
    conversions = ra_bench.run(code, points, f"temp{temp:g}", corner["vdd"], corner["vref"], corner["vicm"], temp,
                               corner["precharge"])
    return residue.slope(points, [c["held"] for c in conversions])


def figures(corner):
    # the binary search visits three codes, as a die's trim at 27 C does
    code, gains, _ = search_codes(corner, temp=27, tag="_27c")
    return {
        "gain_27c": gains[code],
        "gain_0c": gain_at(corner, code, 0),
        "gain_70c": gain_at(corner, code, 70),
    } | trim.verdict(code, gains, trim.row_band())


def main():
    ngspice.report(figures(ra_bench.corner()))


if __name__ == "__main__":
    ngspice.run_bench("ra_temp", main)
