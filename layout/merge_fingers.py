# Finger merge for the extracted dac_core

import argparse
import re
import sys

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
AREAS = ("ad", "as", "pd", "ps")


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """Merge parallel fingers of one MOS into one device with ng fingers.

    Returns the new lines and the device counts before and after.
    """
    devices = {}
    out = []
    fingers = 0
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or "mos" not in fields[5]:
            out.append(line)
            continue
        fingers += 1
        drain, gate, source, bulk, model = fields[1:6]
        params = {}
        for item in fields[6:]:
            if "=" not in item:
                raise ValueError(f"unreadable parameter {item!r} in: {line.strip()}")
            key, value = item.split("=", 1)
            params[key] = value
        for key in ("w", "l"):
            if key not in params:
                raise ValueError(f"no {key} in: {line.strip()}")

        # Fingers share gate, bulk, length and the pair of diffusion nets
        key = (model, tuple(sorted((drain, source))), gate, bulk, number(params["l"]))
        if key not in devices:
            devices[key] = {"name": fields[0], "nets": (drain, gate, source, bulk), "l": params["l"],
                            "w": 0.0, "ng": 0, **{area: 0.0 for area in AREAS}}
            out.append(key)
        device = devices[key]
        device["w"] += number(params["w"])
        device["ng"] += int(params.get("ng", "1"))
        for area in AREAS:
            device[area] += number(params.get(area, "0"))

    text = []
    for item in out:
        if isinstance(item, tuple):
            device = devices[item]
            areas = " ".join(f"{area}={device[area]:.6g}" for area in AREAS)
            text.append(f"{device['name']} {' '.join(device['nets'])} {item[0]} w={device['w'] * 1e6:.6g}u "
                        f"l={device['l']} ng={device['ng']} {areas}\n")
        else:
            text.append(item)
    return text, fingers, len(devices)


def main():
    parser = argparse.ArgumentParser(description="merge the MOS fingers of an extracted netlist")
    parser.add_argument("extracted")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        with open(args.extracted) as handle:
            text, fingers, devices = merge(handle.readlines())
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")
    if devices == 0:
        sys.exit(f"merge_fingers: no MOS device in {args.extracted}")
    with open(args.output, "w") as handle:
        handle.writelines(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, wrote {args.output}")


if __name__ == "__main__":
    main()
