"""Cell schematics from templates"""

import jinja2

from resub import design, kits, spice
from resub.layout import bdi as bdi_floorplan, sg13g2, sky130, subtractor as floorplan


def subtractor(kit_name, sizes_path):
    kit = kits.get(kit_name)
    sizes = design.load_subtractor(sizes_path)
    if sizes.kit != kit.name:
        raise design.DesignError(f"{sizes_path}: sized for {sizes.kit}, not {kit.name}")
    return render_subtractor(kit, sizes)


def render_subtractor(kit, sizes):
    # the dummies take the nets of their rows' end strips, which only the layout's floorplan knows
    try:
        dummies = floorplan.plan(sizes).dummies
    except sky130.LayoutError as error:
        raise design.DesignError(f"resub_subtractor: {error}") from None
    dummy_length = sg13g2.GATE_LENGTH_HV if kit.name == "ihp-sg13g2" else sky130.GATE_LENGTH_HV
    try:
        template = spice.environment().get_template(f"{kit.name}/resub_subtractor.spice.j2")
    except jinja2.TemplateNotFound:
        raise design.DesignError(f"resub_subtractor has no schematic template for {kit.name} yet") from None
    return template.render(kit=kit.name, nmos=kit.nmos, m1=sizes.m1, m2=sizes.m2, m3=sizes.m3,
                           dummies=dummies, dummy_length=dummy_length)


def bdi(kit_name, sizes_path):
    return render_bdi(kits.get(kit_name), design.load_bdi(sizes_path))


def render_bdi(kit, sizes):
    # the fingers, the halves and the dummies follow the layout's floorplan
    try:
        fingers, dummies = bdi_floorplan.fingers(sizes), bdi_floorplan.dummies(sizes)
    except sky130.LayoutError as error:
        raise design.DesignError(f"resub_bdi: {error}") from None
    return spice.environment().get_template(f"{kit.name}/resub_bdi.spice.j2").render(
        kit=kit.name, pmos=kit.pmos, nmos=kit.nmos, mim=bdi_floorplan.MIM_MODEL, fingers=fingers,
        series=bdi_floorplan.series_nets(), dummies=dummies, dummy_length=sky130.GATE_LENGTH_HV, **sizes)
