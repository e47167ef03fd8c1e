import time
from pathlib import Path

from .frame import draw_frame
from .geometry import Cell
from .lef import write_lef, write_site_lef
from .magic import run_magic, write_tcl
from .netlist import read_cdl
from .paths import BUILD, VERILOG, shown
from .place import place
from .route import draw_devices, route
from .verilog import read_ports


def layout_cell(subckt, template):
    cell = Cell(subckt.name)
    draw_frame(cell, template, tap_fill=subckt.name in template.guard_cells)
    cell.frame = len(cell.rects)
    if subckt.devices:
        columns = place(subckt, template)
        draw_devices(cell, columns, template)
        route(cell, columns, subckt, template)
    return cell


def used_width(subckt, template):
    """The extent along the slice of its devices and wiring, frame aside."""
    cell = layout_cell(subckt, template)
    own = cell.rects[cell.frame:]
    if not own:
        return 0.0
    return round(max(rect.x2 for rect in own) - min(rect.x1 for rect in own), 3)


def build_cell(cdl_path, template, kit, build=BUILD, verilog_dir=VERILOG):
    """CDL to Magic Tcl, GDS and LEF under the build folder. Returns the paths and the time taken."""
    start = time.monotonic()
    cdl_path = Path(cdl_path)
    build = Path(build)
    subckt = read_cdl(cdl_path)
    directions = {net: "INOUT" for net in template.supplies}
    verilog = Path(verilog_dir) / f"{subckt.name}.v"
    if verilog.is_file():
        directions.update(read_ports(verilog, subckt.name))
    cell = layout_cell(subckt, template)

    tcl = build / "layout" / f"{subckt.name}.tcl"
    tcl.parent.mkdir(parents=True, exist_ok=True)
    tcl.write_text(write_tcl(cell, subckt.ports, shown(cdl_path)))

    gds = run_magic(tcl, build / "magic" / subckt.name, build / "gds" / f"{subckt.name}.gds", kit)

    lef = build / "lef" / f"{subckt.name}.lef"
    lef.parent.mkdir(parents=True, exist_ok=True)
    write_lef(gds, lef, width=template.width, height=template.height, site=template.site,
              directions=directions, uses=template.supplies, cell=subckt.name, source=shown(gds),
              blockages=template.lef_blockages(), symmetry=template.symmetry)
    return {"tcl": tcl, "gds": gds, "lef": lef, "seconds": time.monotonic() - start}


def build_site(template, build=BUILD):
    path = Path(build) / "lef" / f"{template.site}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_site_lef(path, template.site, template.width, template.height, template.symmetry)
    return path
