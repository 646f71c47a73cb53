# =============================================================================
# test_picture.py          layout picture description and legend
# =============================================================================

import json

import pytest

from kedri import picture


def _meta(path, **fields):
    meta = {"width_um": 90.7, "height_um": 74.5, "pixels": [900, 739],
            "layers": [{"name": "met1.drawing - 68/20", "colour": "#0000ff"}]}
    meta.update(fields)
    path.write_text(json.dumps(meta))
    return path


def test_meta_gives_size_and_layers(tmp_path):
    size, layers = picture.read_meta(_meta(tmp_path / "a.json"))
    assert size == (90.7, 74.5)
    assert layers == [("met1.drawing - 68/20", "#0000ff")]


@pytest.mark.parametrize("fields", [{"width_um": 0}, {"height_um": -3}, {"layers": []},
                                    {"layers": [{"colour": "#000000"}]}, {"width_um": "wide"}])
def test_bad_meta_fails(tmp_path, fields):
    with pytest.raises(picture.PictureError):
        picture.read_meta(_meta(tmp_path / "a.json", **fields))


def test_missing_or_garbled_meta_fails(tmp_path):
    with pytest.raises(picture.PictureError, match="no such file"):
        picture.read_meta(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{width_um: 3")
    with pytest.raises(picture.PictureError):
        picture.read_meta(tmp_path / "bad.json")


def test_legend_keeps_one_entry_per_layer_in_order():
    layers = [("prBoundary.boundary - 235/4", "#cccccc"), ("diff.drawing - 65/20", "#00ff00"),
              ("met1.drawing - 68/20", "#0000ff"), ("met1.pin - 68/16", "#0000aa"),
              ("areaid.sc - 81/4", "#888888"), ("poly.drawing - 66/20", "#ff0000")]
    assert picture.legend_entries(layers) == [("diff", "#00ff00"), ("met1", "#0000ff"), ("poly", "#ff0000")]
