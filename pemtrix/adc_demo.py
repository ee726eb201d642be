"""A few DC conversions at one corner with the sequencer's mixed view, printing each code beside its ideal value."""


from . import codes
from .adc import MIXED, Corner, convert
from .ngspice import report, run_bench

INPUTS_V = (-0.6, 0.0123, 0.45)


def main():
    corner = Corner.from_environment()
    result = convert(corner, INPUTS_V, 4, name="demo", view=MIXED)
    figures = {}
    for index, (vin, code) in enumerate(zip(result.vin, result.codes)):
        figures[f"input{index}_mv"] = vin * 1e3
        figures[f"code{index}"] = code
        figures[f"ideal{index}"] = float(codes.ideal_code(vin))
    figures["worst_error_lsb"] = codes.worst_error(result.codes, result.vin)
    figures["run_seconds"] = result.run_seconds
    report(codes.check_finite(figures))


if __name__ == "__main__":
    run_bench("adc_demo", main)
