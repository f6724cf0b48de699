"""Cell schematics from templates"""

from pathlib import Path

import jinja2

from resub import design, kits

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def subtractor(kit_name, sizes_path):
    kit = kits.get(kit_name)
    sizes = design.load_subtractor(sizes_path)
    if sizes.kit != kit.name:
        raise design.DesignError(f"{sizes_path}: sized for {sizes.kit}, not {kit.name}")
    return render_subtractor(kit, sizes)


def render_subtractor(kit, sizes):
    # the dummies take the nets of their rows' end strips, which only the layout's floorplan knows
    from resub.layout import sg13g2, sky130, subtractor as floorplan

    try:
        dummies = floorplan.plan(sizes).dummies
    except sky130.LayoutError as error:
        raise design.DesignError(f"resub_subtractor: {error}") from None
    dummy_length = sg13g2.GATE_LENGTH_HV if kit.name == "ihp-sg13g2" else sky130.GATE_LENGTH_HV
    try:
        template = environment().get_template(f"{kit.name}/resub_subtractor.spice.j2")
    except jinja2.TemplateNotFound:
        raise design.DesignError(f"resub_subtractor has no schematic template for {kit.name} yet") from None
    return template.render(kit=kit.name, nmos=kit.nmos, m1=sizes.m1, m2=sizes.m2, m3=sizes.m3,
                           dummies=dummies, dummy_length=dummy_length)


def bdi(kit_name, sizes_path):
    from resub import bdi as stage

    kit = kits.get(kit_name)
    try:
        return stage.render(kit, stage.load(sizes_path))
    except stage.SizingError as error:
        raise design.DesignError(str(error)) from None
