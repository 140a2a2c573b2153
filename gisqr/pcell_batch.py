# runs inside klayout -zz -r with KLAYOUT_PATH set to the kit's klayout folder
import json
import sys

import pya

requests = json.loads(open(spec).read())  # noqa: F821 (spec comes from -rd)
failed = []
for request in requests:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    label = f"{request['pcell']}({', '.join(f'{k}={v}' for k, v in sorted(request['params'].items()))})"
    try:
        variant = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
    except Exception as error:
        failed.append(f"{label}: {error}")
        continue
    if variant is None:
        failed.append(f"{label}: SG13_dev has no PCell of that name")
        continue
    if variant.bbox().empty():
        failed.append(f"{label}: the PCell drew nothing (see its traceback above)")
        continue

    # a static copy under a fixed name, free of the library proxy
    static = layout.create_cell(request["name"])
    static.copy_tree(variant)
    static.flatten(True)
    out = pya.Layout()
    out.dbu = layout.dbu
    out.create_cell(request["name"]).copy_tree(static)
    out.write(request["out"])
    print(f"pcell {label} -> {request['out']}")

for line in failed:
    print(f"PCELL FAILED: {line}")
sys.exit(1 if failed else 0)
