import tomllib
from pathlib import Path

from . import ROOT
from .rules import load as load_rules

TEMPLATE = ROOT / "tech" / "template.toml"


class TemplateError(Exception):
    pass


def load(path=TEMPLATE):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"template {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise TemplateError(f"template {path} is not TOML: {err}") from None
    for section in ("row", "rails", "nwell", "psd", "taps", "devices", "pins"):
        if section not in table:
            raise TemplateError(f"template {path} has no [{section}]")
    return table


def sites_for(width_um, site):
    """Least whole number of sites that holds width_um."""
    count = int(-(-round(width_um * 1000) // round(site * 1000)))
    return max(count, 1)


def draw_row(canvas, sites):
    """Rails, taps, wells, implants and outline of a row cell of the given width in sites."""
    t = canvas.template
    r = canvas.rules
    height = t["row"]["height"]
    width = sites * t["row"]["site"]
    canvas.width = width
    canvas.height = height

    # outline
    canvas.rect("prBoundary", 0, 0, width, height)

    # rails
    half = t["rails"]["width"] / 2
    for net, y in (("VSS", 0.0), ("VDD", height)):
        canvas.pin(net, 0, y - half, width, y + half)

    # tap strips, one contact a site
    tap = t["taps"]["half"]
    pitch = t["taps"]["contact_pitch"]
    size = r["Cnt.a"]
    for y in (0.0, height):
        canvas.rect("Activ", 0, y - tap, width, y + tap)
        for i in range(round(width / pitch)):
            x = (i + 0.5) * pitch
            canvas.rect("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # wells and implants
    nwell = t["nwell"]
    canvas.rect("NWell", -nwell["side_over"], nwell["bottom"], width + nwell["side_over"], height + nwell["top_over"])
    psd = t["psd"]
    canvas.rect("pSD", -psd["side_over"], -psd["tap_half"], width + psd["side_over"], psd["tap_half"])
    canvas.rect("pSD", -psd["side_over"], psd["pmos_bottom"], width + psd["side_over"], psd["pmos_top"])
    return width
