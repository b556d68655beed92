import os
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from isobleed import kitrow
from isobleed.kitrow import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TEMPLATE = ROOT / "tech" / "template.toml"


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "isobleed.kitrow", *args], cwd=ROOT,
                          capture_output=True, text=True, env=env, timeout=120)


# the kit's own row

def test_kit_row_agrees_with_template():
    result = run("--check", str(TEMPLATE))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "agrees with the kit row" in result.stdout
    for key, _, _ in kitrow.FIGURES:
        assert key in result.stdout


def test_template_with_one_edge_off_fails():
    result = run("--check", str(CASES / "kitrow_nwell_bottom.toml"))
    assert result.returncode == 1, result.stdout + result.stderr
    differences = result.stdout.split("differs from the kit row:")[1].split("\n")
    assert [line.strip() for line in differences if line.strip()] == [
        "nwell.bottom: kit 1.750, template 1.760"]


def test_missing_gds_fails(tmp_path):
    result = run("--gds", str(tmp_path / "sg13g2_stdcell.gds"))
    assert result.returncode == 2
    assert "is missing" in result.stderr
    assert "Traceback" not in result.stderr


def test_missing_pdk_root_fails():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run(env=env)
    assert result.returncode == 2
    assert "PDK_ROOT" in result.stderr
    assert "Traceback" not in result.stderr


# drawn rows, from the template's own values, in nm

@pytest.fixture(scope="module")
def template():
    return tomllib.loads(TEMPLATE.read_text())


def nm(value):
    return round(value * 1000)


def row_shapes(template, sites=3):
    row, rails, nwell, psd, taps = (template[key] for key in ("row", "rails", "nwell", "psd", "taps"))
    height, site = nm(row["height"]), nm(row["site"])
    width = sites * site
    rail, tap, implant = nm(rails["width"]) // 2, nm(taps["half"]), nm(psd["side_over"])
    pitch, contact = nm(taps["contact_pitch"]), 160
    contacts = [(x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2)
                for x in range(site // 2, width, pitch) for y in (0, height)]
    return {
        "prBoundary": [(0, 0, width, height)],
        "NWell": [(-nm(nwell["side_over"]), nm(nwell["bottom"]),
                   width + nm(nwell["side_over"]), height + nm(nwell["top_over"]))],
        "pSD": [(-implant, -nm(psd["tap_half"]), width + implant, nm(psd["tap_half"])),
                (-implant, nm(psd["pmos_bottom"]), width + implant, nm(psd["pmos_top"]))],
        "Activ": [(0, -tap, width, tap), (0, height - tap, width, height + tap)],
        "Metal1": [(0, -rail, width, rail), (0, height - rail, width, height + rail)],
        "Cont": contacts,
    }


def write_row(folder, cells, lef_extra=""):
    layout = db.Layout()
    layout.dbu = 0.001
    indexes = {layer: layout.layer(*number) for layer, number in kitrow.layers().items()}
    macros = []
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, boxes in shapes.items():
            for box in boxes:
                cell.shapes(indexes[layer]).insert(db.Box(*box))
        width = shapes["prBoundary"][0][2] / 1000 if shapes["prBoundary"] else 0.48
        macros.append(f"MACRO {name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n"
                      f"  SIZE {width} BY 3.78 ;\n  SITE CoreSite ;\nEND {name}\n")
    gds, lef = folder / "row.gds", folder / "row.lef"
    layout.write(str(gds))
    lef.write_text("VERSION 5.8 ;\nSITE CoreSite\n  CLASS CORE ;\n  SIZE 0.48 BY 3.78 ;\n"
                   "END CoreSite\n" + "".join(macros) + lef_extra + "END LIBRARY\n")
    return gds, lef


def test_drawn_row_agrees_with_template(tmp_path, template):
    gds, lef = write_row(tmp_path, {"cell_a": row_shapes(template), "cell_b": row_shapes(template, 5)})
    summary = kitrow.summarise(kitrow.measure(gds, lef))
    assert kitrow.compare(summary, template) == []
    assert all(count == 2 and not others for _, count, others in summary.values())


def test_filler_and_pad_cells_of_other_heights_are_left_out(tmp_path, template):
    extra = ("MACRO pad_a\n  CLASS PAD ;\n  SIZE 80 BY 80 ;\nEND pad_a\n"
             "MACRO tall_a\n  CLASS CORE ;\n  SIZE 0.96 BY 7.56 ;\n  SITE CoreSite ;\nEND tall_a\n")
    gds, lef = write_row(tmp_path, {"cell_a": row_shapes(template)}, lef_extra=extra)
    assert list(kitrow.measure(gds, lef)) == ["cell_a"]


def test_cell_without_nwell_fails(tmp_path, template, capsys):
    shapes = row_shapes(template)
    shapes["NWell"] = []
    gds, lef = write_row(tmp_path, {"cell_a": row_shapes(template), "cell_b": shapes})
    assert kitrow.main(["--gds", str(gds), "--lef", str(lef)]) == 2
    assert "cell cell_b has no NWell" in capsys.readouterr().err


@pytest.mark.parametrize("layer, index, message", [
    ("Metal1", 0, "no full-width Metal1 rail at y = 0.000"),
    ("Metal1", 1, "no full-width Metal1 rail at y = 3.780"),
    ("Activ", 0, "no full-width tap Activ at y = 0.000"),
    ("pSD", 0, "no pSD over the VSS tap"),
    ("pSD", 1, "no pSD over the PMOS region"),
])
def test_cell_without_a_row_shape_fails(tmp_path, template, layer, index, message):
    shapes = row_shapes(template)
    del shapes[layer][index]
    gds, lef = write_row(tmp_path, {"cell_a": shapes})
    with pytest.raises(MeasureError, match=message):
        kitrow.measure(gds, lef)


def test_rail_with_a_gap_fails(tmp_path, template):
    shapes = row_shapes(template)
    left, bottom, right, top = shapes["Metal1"][0]
    shapes["Metal1"][0:1] = [(left, bottom, 500, top), (510, bottom, right, top)]
    gds, lef = write_row(tmp_path, {"cell_a": shapes})
    with pytest.raises(MeasureError, match="no full-width Metal1 rail at y = 0.000"):
        kitrow.measure(gds, lef)


def test_tap_without_contacts_fails(tmp_path, template):
    shapes = row_shapes(template)
    shapes["Cont"] = [box for box in shapes["Cont"] if box[1] > 0]
    gds, lef = write_row(tmp_path, {"cell_a": shapes})
    with pytest.raises(MeasureError, match="no contact on its VSS tap"):
        kitrow.measure(gds, lef)


def test_cell_missing_from_gds_fails(tmp_path, template):
    extra = "MACRO cell_z\n  CLASS CORE ;\n  SIZE 0.96 BY 3.78 ;\n  SITE CoreSite ;\nEND cell_z\n"
    gds, lef = write_row(tmp_path, {"cell_a": row_shapes(template)}, lef_extra=extra)
    with pytest.raises(MeasureError, match="cell_z is in the LEF but not in the GDS"):
        kitrow.measure(gds, lef)


def test_missing_lef_fails(tmp_path, template):
    gds, lef = write_row(tmp_path, {"cell_a": row_shapes(template)})
    with pytest.raises(MeasureError, match="LEF .* is missing"):
        kitrow.measure(gds, tmp_path / "none.lef")


def test_unreadable_gds_fails(tmp_path, template):
    gds, lef = write_row(tmp_path, {"cell_a": row_shapes(template)})
    gds.write_bytes(b"not a stream file")
    with pytest.raises(MeasureError, match="cannot be read"):
        kitrow.measure(gds, lef)


# picks

def test_lowest_nwell_edge_is_taken(tmp_path, template):
    shapes = row_shapes(template)
    left, bottom, right, top = shapes["NWell"][0]
    shapes["NWell"].append((left + 300, bottom - 100, left + 900, bottom + 10))
    gds, lef = write_row(tmp_path, {"cell_a": shapes})
    figures = kitrow.measure(gds, lef)["cell_a"]
    assert figures["nwell.bottom"] == pytest.approx((bottom - 100) / 1000)


@pytest.mark.parametrize("order", [1, -1])
def test_pmos_implant_edges_are_the_outermost(tmp_path, template, order):
    shapes = row_shapes(template)
    left, bottom, right, top = shapes["pSD"][1]
    pieces = [(left, bottom - 50, 600, top - 40), (700, bottom, right, top)]
    shapes["pSD"][1:] = pieces[::order]
    gds, lef = write_row(tmp_path, {"cell_a": shapes})
    figures = kitrow.measure(gds, lef)["cell_a"]
    assert figures["psd.pmos_bottom"] == pytest.approx((bottom - 50) / 1000)
    assert figures["psd.pmos_top"] == pytest.approx(top / 1000)


def test_irregular_and_single_tap_contacts(tmp_path, template):
    single = row_shapes(template, sites=1)
    irregular = row_shapes(template, sites=4)
    irregular["Cont"] = [box for box in irregular["Cont"] if not (box[1] < 0 and 1000 < box[0] < 1300)]
    gds, lef = write_row(tmp_path, {"single": single, "irregular": irregular})
    cells = kitrow.measure(gds, lef)
    assert cells["single"]["taps.vss_pitch"] == "one contact"
    assert cells["single"]["taps.vss_offset"] == pytest.approx(0.24)
    assert cells["irregular"]["taps.vss_pitch"] == "irregular"
    assert cells["irregular"]["taps.vdd_pitch"] == pytest.approx(0.48)


@pytest.mark.parametrize("values", [[1.75, 1.74, 1.75], [1.74, 1.75, 1.75], [1.75, 1.75, 1.74]])
def test_row_value_is_the_most_common(values):
    assert kitrow.row_value(values) == (1.75, 2)


def test_row_value_ignores_labels():
    assert kitrow.row_value(["one contact", 0.48, "irregular"]) == (0.48, 1)


@pytest.mark.parametrize("values", [[1.74, 1.75], [1.75, 1.74]])
def test_row_value_tie_fails(values):
    with pytest.raises(MeasureError, match="no most common value"):
        kitrow.row_value(values)


def test_row_value_without_numbers_fails():
    with pytest.raises(MeasureError, match="no cell gives a number"):
        kitrow.row_value(["one contact"])


def test_differing_cell_is_listed(tmp_path, template, capsys):
    odd = row_shapes(template)
    left, bottom, right, top = odd["NWell"][0]
    odd["NWell"] = [(left, bottom - 10, right, top)]
    cells = {"cell_a": row_shapes(template), "cell_b": row_shapes(template, 2), "cell_c": odd}
    gds, lef = write_row(tmp_path, cells)
    assert kitrow.main(["--gds", str(gds), "--lef", str(lef), "--check", str(TEMPLATE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    row = next(i for i, line in enumerate(lines) if line.startswith("nwell.bottom"))
    assert "2/3" in lines[row]
    assert lines[row + 1].split() == [f"{(bottom - 10) / 1000:.3f}", "1", "cell_c"]


# template check

@pytest.mark.parametrize("step, fails", [(1, False), (-1, False), (2, True), (-2, True)])
def test_check_tolerance_is_one_nm(tmp_path, template, step, fails):
    shapes = row_shapes(template)
    left, bottom, right, top = shapes["NWell"][0]
    shapes["NWell"] = [(left, bottom + step, right, top)]
    gds, lef = write_row(tmp_path, {"cell_a": shapes})
    differences = kitrow.compare(kitrow.summarise(kitrow.measure(gds, lef)), template)
    assert [key for key, _, _ in differences] == (["nwell.bottom"] if fails else [])


def test_check_names_every_differing_entry(tmp_path, template):
    changed = {section: dict(entries) for section, entries in template.items()}
    changed["rails"]["width"] += 0.01
    changed["taps"]["contact_pitch"] -= 0.01
    gds, lef = write_row(tmp_path, {"cell_a": row_shapes(template)})
    differences = kitrow.compare(kitrow.summarise(kitrow.measure(gds, lef)), changed)
    assert [key for key, _, _ in differences] == [
        "rails.vss_width", "rails.vdd_width", "taps.vss_pitch", "taps.vdd_pitch"]


def test_template_without_an_entry_fails(tmp_path, template, capsys):
    path = tmp_path / "template.toml"
    path.write_text(TEMPLATE.read_text().replace("side_over = 0.24", "side = 0.24"))
    gds, lef = write_row(tmp_path, {"cell_a": row_shapes(template)})
    assert kitrow.main(["--gds", str(gds), "--lef", str(lef), "--check", str(path)]) == 2
    assert "no usable entry for nwell.left_over" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [(None, "is missing"), ("[row\nheight = ", "not TOML")])
def test_missing_or_garbled_template_fails(tmp_path, template, capsys, text, message):
    path = tmp_path / "template.toml"
    if text is not None:
        path.write_text(text)
    gds, lef = write_row(tmp_path, {"cell_a": row_shapes(template)})
    assert kitrow.main(["--gds", str(gds), "--lef", str(lef), "--check", str(path)]) == 2
    assert message in capsys.readouterr().err
