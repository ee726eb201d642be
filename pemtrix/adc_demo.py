"""A few DC conversions at one corner, printing the codes."""


from . import codes
from .adc import Corner, convert
from .ngspice import report, run_bench

INPUTS_V = (-0.6, 0.0123, 0.45)


def main():
    corner = Corner.from_environment()
    result = convert(corner, INPUTS_V, 4, name="demo")
    for vin, code in zip(result.vin, result.codes):
        ideal = codes.ideal_code(vin)
        print(f"input {vin:+.4f} V: code {code}, ideal {ideal:.1f}")
    report({"worst_error_lsb": codes.worst_error(result.codes, result.vin), "run_seconds": result.run_seconds})


if __name__ == "__main__":
    run_bench("adc_demo", main)
