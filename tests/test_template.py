import pytest

from isobleed.draw import Canvas
from isobleed.template import TemplateError, load, sites_for

T = load()


def test_sites_exact_and_just_over():
    site = T["row"]["site"]
    assert sites_for(4 * site, site) == 4
    assert sites_for(4 * site + 0.001, site) == 5


def test_row_width_is_whole_sites_and_rails_are_at_the_edges():
    c = Canvas("probe")
    width = c.row(5)
    assert width == pytest.approx(5 * T["row"]["site"])
    rails = sorted((s.bbox().bottom, s.bbox().top, s.bbox().left, s.bbox().right)
                   for s in c.cell.shapes(c.index["Metal1.pin"]).each())
    half = round(T["rails"]["width"] / 2 * 1000)
    height = round(T["row"]["height"] * 1000)
    assert rails == [(-half, half, 0, round(width * 1000)), (height - half, height + half, 0, round(width * 1000))]


def test_nwell_and_psd_edges_follow_the_template():
    c = Canvas("probe")
    c.row(3)
    nwell = next(c.cell.shapes(c.index["NWell"]).each()).bbox()
    assert nwell.bottom == round(T["nwell"]["bottom"] * 1000)
    assert nwell.top == round((T["row"]["height"] + T["nwell"]["top_over"]) * 1000)
    psd = sorted(s.bbox().bottom for s in c.cell.shapes(c.index["pSD"]).each())
    assert psd == [round(-T["psd"]["tap_half"] * 1000), round(T["psd"]["pmos_bottom"] * 1000)]


def test_missing_template_fails(tmp_path):
    with pytest.raises(TemplateError, match="missing"):
        load(tmp_path / "none.toml")


def test_template_without_a_section_fails(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text("[row]\nheight = 3.78\nsite = 0.48\n")
    with pytest.raises(TemplateError, match="rails"):
        load(path)


def test_garbled_template_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[row\n")
    with pytest.raises(TemplateError, match="TOML"):
        load(path)
