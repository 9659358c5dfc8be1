"""The model's parameter file: one parameter a line, as name = value, in SI units."""

import math
from dataclasses import fields
from pathlib import Path

from .equations import COUPLINGS, ModelError, Parameters

SCALARS = [field.name for field in fields(Parameters) if field.type is float]

# the first word of a key, the words that follow it and the numbers after '='
SHAPES = {"coupling": (2, 2), "mismatch": (1, 3), "kit": (1, 2), "noise": (2, 1)}


def write(parameters, path, heading):
    lines = [f"# {heading}"]
    lines += [f"{name} = {getattr(parameters, name):.9g}" for name in SCALARS]
    lines += [f"coupling {row} {column} = {g:.9g} {c:.9g}" for (row, column), (g, c) in parameters.couplings.items()]
    lines += [f"mismatch {device} = {' '.join(f'{value:.9g}' for value in values)}" for device, values in parameters.mismatch.items()]
    lines += [f"kit {polarity} = {' '.join(f'{value:.9g}' for value in values)}" for polarity, values in parameters.kit_mismatch.items()]
    lines += [f"noise o1 {device} = {value:.9g}" for device, value in parameters.noise_o1.items()]
    lines += [f"noise out {device} = {value:.9g}" for device, value in parameters.noise_out.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    scalars, couplings, mismatch, kit, noise = {}, {}, {}, {}, {"o1": {}, "out": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        where = f"{path}:{number}"
        if text.count("=") != 1:
            raise ModelError(f"{where} is not 'name = value': {line!r}")
        key, value = (part.split() for part in text.split("="))
        if not key:
            raise ModelError(f"{where} has no name")
        try:
            numbers = [float(word) for word in value]
        except ValueError:
            raise ModelError(f"{where} holds a value that is no number: {line!r}") from None
        if not numbers or not all(map(math.isfinite, numbers)):
            raise ModelError(f"{where} has no finite value")

        if key[0] in SCALARS and len(key) == 1 and len(numbers) == 1:
            store, name = scalars, key[0]
        elif key[0] in SHAPES and (len(key) - 1, len(numbers)) == SHAPES[key[0]]:
            if key[0] == "coupling":
                if tuple(key[1:]) not in COUPLINGS:
                    raise ModelError(f"{where}: the model has no coupling from {key[2]} into {key[1]}")
                store, name = couplings, tuple(key[1:])
            elif key[0] == "mismatch":
                store, name = mismatch, key[1]
            elif key[0] == "kit":
                if key[1] not in ("n", "p"):
                    raise ModelError(f"{where}: kit figures are for n or p, not {key[1]}")
                store, name = kit, key[1]
            else:
                if key[1] not in ("o1", "out"):
                    raise ModelError(f"{where}: noise is taken on o1 or out, not {key[1]}")
                store, name = noise[key[1]], key[2]
        else:
            raise ModelError(f"{where} is no parameter of the model: {line!r}")
        if name in store:
            raise ModelError(f"{where} gives {' '.join(key)} a second time")
        store[name] = numbers[0] if store is scalars or key[0] == "noise" else tuple(numbers)

    missing = [name for name in SCALARS if name not in scalars]
    missing += [f"coupling {row} {column}" for row, column in COUPLINGS if (row, column) not in couplings]
    missing += [f"kit {polarity}" for polarity in ("n", "p") if polarity not in kit]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return Parameters(**scalars, couplings=couplings, mismatch=mismatch, kit_mismatch=kit,
                      noise_o1=noise["o1"], noise_out=noise["out"])
