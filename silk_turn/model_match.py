"""The model's codes against the whole converter on transistors, eight DC inputs."""

import argparse
import sys

from . import blocks
from .codes import conversions
from .metrics import worst
from .model import convert
from .model_bench import environment
from .waveform import WaveformError, read_table

INPUTS = 8
TRANSISTOR_DECK = blocks.ROOT / "benches" / "adc_dc.sp"


def transistor_codes(folder, header, netlist):
    """Run the adc_dc deck as it is, with this corner's models and cells."""
    deck = blocks.write_deck(folder, "adc_dc", header, netlist, source=TRANSISTOR_DECK)
    log = blocks.run_deck(deck)
    blocks.check_log(log, ["power_uw"], "power_uw")
    try:
        return conversions(read_table(folder / "adc_dc.txt"), INPUTS)
    except WaveformError as error:
        raise blocks.SimulationError(f"adc_dc: {error}") from None


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        folder, header, netlist, temperature, _ = environment()
        pairs = transistor_codes(folder, header, netlist)
        parameters, _ = blocks.parameters(folder, header, netlist, temperature)
        inputs = [vin for vin, _ in pairs]
        modelled = convert(inputs, parameters)
        differences = [int(model) - code for model, (_, code) in zip(modelled, pairs)]
        mismatch, _ = worst(differences)
    except (blocks.SimulationError, OSError, ValueError) as error:
        print("code_mismatch_lsb = failed")
        print(f"error: {error}", file=sys.stderr)
        return 1
    for (vin, code), model in zip(pairs, modelled):
        print(f"input {vin:+.5f} V: transistors {code}, model {int(model)}")
    print(f"code_mismatch_lsb = {abs(mismatch)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
