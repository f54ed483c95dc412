"""GDS reading and layer extraction shared by the layout checks."""

import klayout.db as db

PASS = 0
FAIL = 1
UNREADABLE = 2

# GDS layer and datatype of each drawn layer of sky130
DRAWN = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20), "capm": (89, 44),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


class Unreadable(Exception):
    pass


class Failed(Exception):
    pass


def verdict(run, arguments, say):
    """Run a check and turn its outcome into the exit code: 0 pass, 1 a failed check, 2 unreadable input."""
    try:
        run(arguments)
    except Unreadable as error:
        say(f"cannot read input: {error}")
        return UNREADABLE
    except Failed as error:
        say(f"FAIL: {error}")
        return FAIL
    return PASS


def read_layout(path, cell_name):
    """The layout and its named cell."""
    if not path.is_file():
        raise Unreadable(f"{path}: GDS file not found")
    with path.open("rb") as handle:
        head = handle.read(4)

    # Check the GDS header record
    # KLayout also reads OASIS, DXF and CIF, so a text file could otherwise pass as a layout.
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise Unreadable(f"{path}: not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0]
        raise Unreadable(f"{path}: GDS file cannot be read ({reason})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        names = sorted(item.name for item in layout.top_cells())
        raise Unreadable(f"{path}: GDS holds no cell {cell_name} (top cells {', '.join(names) or 'none'})")
    return layout, cell


def derive(layers):
    """Gates, source and drain diffusions and taps of both kinds, from the drawn layers."""
    diff, tap, poly = layers["diff"], layers["tap"], layers["poly"]
    nwell, nsdm, psdm = layers["nwell"], layers["nsdm"], layers["psdm"]
    source_drain = diff - poly - tap
    gate = poly & diff
    derived = {
        "ngate": (gate & nsdm) - nwell - psdm,
        "pgate": (gate & psdm & nwell) - nsdm,
        "ptap": (tap & psdm) - nwell,
        "ntap": tap & nsdm & nwell,
    }
    derived["nsd"] = ((source_drain & nsdm) - nwell).interacting(derived["ngate"])
    derived["psd"] = (source_drain & psdm & nwell).interacting(derived["pgate"])
    return derived


def flat_layers(layout, cell):
    """The drawn layers of the cell, flattened and merged, with the derived ones."""
    layers = {name: db.Region(layout.begin_shapes(cell, layout.layer(*pair))).merged() for name, pair in DRAWN.items()}
    return layers | {name: region.merged() for name, region in derive(layers).items()}


def extract(layout, cell):
    """The extraction of devices and nets, and its layers by name, as the kit's deck derives them."""
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extraction.make_polygon_layer(layout.layer(*pair), name) for name, pair in DRAWN.items()}
    labels = {name: extraction.make_text_layer(layout.layer(*pair), f"{name}_label") for name, pair in LABELS.items()}

    # The kit's deck leaves the substrate empty and joins it globally, as here.
    substrate = extraction.make_layer("substrate")

    # Derive gates, diffusions and taps, and keep the MiM top plate's via3 off the bottom plate
    poly, nwell = layers["poly"], layers["nwell"]
    derived = derive(layers) | {"met3_open": layers["met3"] - layers["capm"]}
    for name, region in derived.items():
        extraction.register(region, name)
    layers |= derived

    # Extract devices
    extraction.extract_devices(db.DeviceExtractorMOS4Transistor("nfet"),
                               {"SD": layers["nsd"], "G": layers["ngate"], "tG": poly, "W": substrate})
    extraction.extract_devices(db.DeviceExtractorMOS4Transistor("pfet"),
                               {"SD": layers["psd"], "G": layers["pgate"], "tG": poly, "W": nwell})

    # Connect layers
    stack = [layers[name] for name in ("licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3_open", "via3", "met4")]
    for layer in [poly, layers["nsd"], layers["psd"], layers["ptap"], layers["ntap"], nwell, substrate, *stack]:
        extraction.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        extraction.connect(lower, upper)
    for name in ("nsd", "psd", "ptap", "ntap"):
        extraction.connect(layers[name], layers["licon"])
    extraction.connect(poly, layers["licon"])
    extraction.connect(substrate, layers["ptap"])
    extraction.connect(nwell, layers["ntap"])
    for name, label in labels.items():
        extraction.connect(layers["met3_open" if name == "met3" else name], label)
    extraction.connect_global(substrate, "SUBSTRATE")
    extraction.extract_netlist()
    return extraction, layers
