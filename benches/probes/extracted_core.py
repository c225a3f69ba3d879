"""Probe: table entry 1 of the core's phase bench on the extracted core, timed.

Run from the project root after make extracted: python3 benches/probes/extracted_core.py
"""

import os
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from serac import bench, params  # noqa: E402
from serac.rotator import codes, table  # noqa: E402

SUPPLY = 1.2
EXTRACTED = os.path.join(ROOT, "build", "extracted", "rotator_core.spice")


def main():
    if not os.path.isfile(EXTRACTED):
        print(f"no {EXTRACTED}; run make extracted", file=sys.stderr)
        return 1
    _, ports, _ = bench.read_subcircuit(EXTRACTED)
    item = table.read()[0]
    levels = [(f"D{axis}{index}", SUPPLY * bit) for axis, code in (("I", item.code_i), ("Q", item.code_q))
              for index, bit in enumerate(codes.bits(code))]
    entry = {"number": item.entry, "gain_i": item.gain_i, "gain_q": item.gain_q, "levels": levels}
    bias = params.load("tail_array")["reference"]["current"]
    folder = tempfile.mkdtemp(prefix="extracted-core-")
    deck = bench.render("core_schematic.sp.j2", folder, entries=[entry], netlists=[EXTRACTED], ports=ports,
                        bits=[port for port, _ in levels], bias=f"{bias:g}", supply=SUPPLY, common_mode=1.0,
                        frequency="2e+09", probe=None)
    start = time.time()
    results = bench.run(deck, ["real_1", "imag_1", "common_mode", "supply_current", "sense", "low_magnitude"])
    seconds = time.time() - start
    output = complex(results["real_1"], results["imag_1"])
    print(f"entry 1 of the extracted core at tt: {abs(output) * 0.2 * 1e3:.1f} mVpp at 2 GHz for 200 mVpp in, "
          f"output common mode {results['common_mode']:.4f} V, VCM {results['sense']:.4f} V, "
          f"{results['supply_current'] * 1e3:.4f} mA from VDD, ngspice {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
