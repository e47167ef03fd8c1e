import time
from pathlib import Path

from .errors import BitLoomError
from .frame import draw_frame
from .geometry import Cell
from .lef import write_lef
from .magic import run_magic, write_tcl
from .netlist import check_connections, read_cdl
from .paths import BUILD, VERILOG, shown
from .order import order_devices, solver_versions
from .place import place
from .route import draw_devices, route
from .verilog import read_ports
from .views import cell_name, remove_views, views


class BuildError(BitLoomError):
    pass


def layout_cell(subckt, template):
    cell = Cell(subckt.name)
    cell.warnings = check_connections(subckt, template.supplies)
    draw_frame(cell, template, tap_fill=subckt.name in template.guard_cells)
    cell.frame = len(cell.rects)
    if subckt.devices:
        order = order_devices(subckt, template)
        placement = place(order, subckt, template)
        draw_devices(cell, placement, template)
        cell.wiring = route(cell, placement, subckt, template)
        cell.order = order
    return cell


def port_directions(subckt, template):
    """For a cell with no Verilog model: a port on diffusion drives, one on gates only is driven."""
    on_diffusion = {net for device in subckt.devices for net in (device.source, device.drain)}
    return {port: "OUTPUT" if port in on_diffusion else "INPUT"
            for port in subckt.ports if port not in template.supplies}


def used_width(subckt, template):
    """The extent along the slice of its devices and wiring, frame aside."""
    return cell_width(layout_cell(subckt, template))


def cell_width(cell):
    own = cell.rects[cell.frame:]
    if not own:
        return 0.0
    return round(max(rect.x2 for rect in own) - min(rect.x1 for rect in own), 3)


def build_log(cell):
    """The order's step lines and one line on the result."""
    if cell.order is None:
        return ["no devices"]
    order = cell.order
    return order.log() + [
        f"slots {len(order.slots)}, diffusion breaks NMOS {order.breaks['n']} PMOS {order.breaks['p']}, "
        f"split stacks {len(order.split)}, routing tracks {len(cell.wiring.tracks())}, "
        f"used width {cell_width(cell):.2f} um"]


# BUILD

def build_cell(cdl_path, template, kit, build=BUILD, verilog_dir=VERILOG):
    """CDL to Magic Tcl, GDS and LEF under the build folder. A build that fails or is interrupted
    at any step leaves none of the cell's views, earlier ones included."""
    start = time.monotonic()
    names = {cell_name(cdl_path)}
    try:
        for name in names:
            remove_views(name, build)
        subckt = read_cdl(cdl_path)
        names.add(subckt.name)
        remove_views(subckt.name, build)
        result = _build(subckt, cdl_path, template, kit, Path(build), verilog_dir)
    except OSError as error:
        _clean(names, build)
        where = shown(error.filename) if error.filename else shown(build)
        raise BuildError(f"cannot write {where}: {error.strerror}") from None
    except BaseException:
        _clean(names, build)
        raise
    result["seconds"] = time.monotonic() - start
    return result


def _clean(names, build):
    for name in names:
        try:
            remove_views(name, build)
        except OSError:
            pass


def _build(subckt, cdl_path, template, kit, build, verilog_dir):
    tcl, gds, lef = views(subckt.name, build)
    directions = {net: "INOUT" for net in template.supplies}
    verilog = Path(verilog_dir) / f"{subckt.name}.v"
    if verilog.is_file():
        directions.update(read_ports(verilog, subckt.name))
    else:
        directions.update(port_directions(subckt, template))
    cell = layout_cell(subckt, template)

    tcl.parent.mkdir(parents=True, exist_ok=True)
    tcl.write_text(write_tcl(cell, subckt.ports, shown(cdl_path), solver_versions()))

    gds = run_magic(tcl, build / "magic" / subckt.name, gds, kit)

    lef.parent.mkdir(parents=True, exist_ok=True)
    write_lef(gds, lef, width=template.width, height=template.height, site=template.site,
              directions=directions, uses=template.supplies, cell=subckt.name, source=shown(gds),
              blockages=template.lef_blockages(), symmetry=template.symmetry)
    return {"name": subckt.name, "tcl": tcl, "gds": gds, "lef": lef, "log": build_log(cell),
            "warnings": cell.warnings}
