import json
import os
import sys

import klayout.db as db

# The kit's PCell library imports pya, which is klayout.db outside the KLayout application
sys.modules.setdefault("pya", db)
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401


def main(wanted_path, gds_path):
    wanted = [json.loads(one) for one in json.load(open(wanted_path))]
    layout = db.Layout()
    layout.dbu = 0.001
    for name, pcell, params in wanted:
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            sys.exit(f"devices: the kit has no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.copy_tree(variant)
        layout.delete_cell(variant.cell_index())
    layout.write(gds_path)


if __name__ == "__main__":
    main(*sys.argv[1:])
