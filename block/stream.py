# Routed DEF to GDS

import os
import sys

import pya


def stream(def_path, lefs, gds_files, tech_path, top_name, out_path):
    tech = pya.Technology()
    tech.load(tech_path)
    options = tech.load_layout_options
    config = options.lefdef_config
    config.lef_files = lefs
    config.read_lef_with_def = False

    # KLayout 0.30 reads none of the platform file's suffix keys, so routing would
    # land on unmapped layers; give the suffixes that its layer map is written for
    for name in ("routing", "special_routing", "via_geometry"):
        setattr(config, name + "_suffix", ".drawing")
    config.pins_suffix = ".pin"
    config.lef_pins_suffix = ".pin"
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    mapped = set()
    for line in config.layer_map.to_string().splitlines():
        layer, datatype = line.split(":")[-1].strip().split("/")
        mapped.add((int(layer), int(datatype)))
    options.lefdef_config = config

    # read the DEF, then empty every macro so that the GDS fills it
    layout = pya.Layout()
    layout.read(def_path, options)
    top = layout.cell(top_name)
    if top is None:
        raise RuntimeError(f"{def_path} has no cell {top_name}")
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_"):
            cell.clear()
    for path in gds_files:
        layout.read(path)

    # copy the top's tree alone, so that unused cells of a kit's GDS stay out
    result = pya.Layout()
    result.dbu = layout.dbu
    result.create_cell(top_name).copy_tree(top)
    empty = [cell.name for cell in result.each_cell() if cell.is_empty()]
    if empty:
        raise RuntimeError("no GDS for " + ", ".join(sorted(empty)))

    # check that the routing and vias lie on the kit's layers
    for cell in result.each_cell():
        if cell.name != top_name and not cell.name.startswith("VIA_"):
            continue
        for index in result.layer_indexes():
            info = result.get_info(index)
            if not cell.shapes(index).is_empty() and (info.layer, info.datatype) not in mapped:
                raise RuntimeError(f"{cell.name} has shapes on unmapped layer {info}")

    # write without timestamps so that two runs give the same file
    save = pya.SaveLayoutOptions()
    save.format = "GDS2"
    save.gds2_write_timestamps = False
    partial = out_path + ".partial"
    result.write(partial, save)
    os.replace(partial, out_path)
    print(f"stream: wrote {out_path} with {result.cells()} cells")


# klayout -rd sets the arguments as globals
try:
    stream(def_file, lefs.split(","), gds.split(","), tech, top, out)  # noqa: F821
except Exception as error:
    print(f"stream: {error}", file=sys.stderr)
    sys.exit(1)
