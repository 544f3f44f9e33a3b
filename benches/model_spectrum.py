#!/usr/bin/env python3
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_parameters  # noqa: E402
from model import linearity, parameters, pipeline, spectrum  # noqa: E402


def flatten(data, prefix=""):
    """Every numeric parameter as (dotted key, value), lists kept whole."""
    for key, value in data.items():
        name = f"{prefix}{key}"
        if key == "sources":
            continue
        if isinstance(value, dict):
            yield from flatten(value, name + ".")
        elif isinstance(value, list) and value and isinstance(value[0], dict):
            for index, item in enumerate(value):
                yield from flatten(item, f"{name}[{index}].")
        else:
            yield name, value


def source_of(name, sources):
    """The bench behind a parameter: its own entry, or the nearest enclosing one."""
    while name:
        if name in sources:
            return sources[name]
        name = name.rpartition(".")[0]
    return "not named"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    decks, seconds = model_parameters.run_decks(folder, header, Path(os.environ["SIGNOFF_NETLIST"]).resolve())
    checked = parameters.check(model_parameters.assemble(model_parameters.corner_of(header), decks))
    (folder / "model_parameters.json").write_text(json.dumps(checked, indent=1) + "\n")

    # PARAMETERS
    for deck, used in seconds.items():
        print(f"deck {deck}: {used:.1f} s of CPU")
    for name, value in flatten(checked):
        shown = np.array2string(np.asarray(value), precision=5, max_line_width=200) if isinstance(value, list) else value
        print(f"parameter {name}: {shown} ({source_of(name, checked['sources'])})")

    # SPECTRUM
    figures = spectrum.dynamic_figures(checked, pipeline.NOISE_SEED)
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")

    # ENDS AND CODE DENSITY
    ends = linearity.end_figures(checked, pipeline.NOISE_SEED)
    print(f"code_top = {ends['code_top']}")
    print(f"code_bottom = {ends['code_bottom']}")
    print(f"missing_codes = {ends['missing_codes']}")


if __name__ == "__main__":
    try:
        main()
    except (parameters.ParameterError, spectrum.MeasureError, model_parameters.MeasureError,
            subprocess.CalledProcessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
