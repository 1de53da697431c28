import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

db = pytest.importorskip("klayout.db")
import letnull_rxhalf as drawing  # noqa: E402

PORTS = "in ref int rst equ smp ibias d_tp d_tn ep_tp ep_tn en_tp en_tn d ep en vdd vss".split()


def schematic_devices(name):
    sizes = Counter()
    for line in (ROOT / "netlists" / f"{name}.spice").read_text().splitlines():
        if not line.startswith("XM"):
            continue
        fields = line.split()
        drain, gate, source, model = fields[1], fields[2], fields[3], fields[5]
        values = dict(field.split("=") for field in fields[6:] if "=" in field)
        kind = model.split("__")[1]
        sizes[(kind, frozenset((drain, source)), gate, float(values["l"]))] += float(values["w"])
    return sizes


def drawn_devices(rows):
    sizes = Counter()
    for polarity, devices in rows:
        for device in devices:
            kind = f"{polarity}fet_01v8" + (f"_{device.vt}" if device.vt else "")
            sizes[(kind, frozenset((device.d, device.s)), device.g, device.l)] += device.w
    return sizes


def rounded(sizes):
    return {key: round(value, 3) for key, value in sizes.items()}


@pytest.mark.parametrize("name, rows", [
    ("letnull_sampler", [("n", drawing.SAMPLER_N_LEFT + drawing.SAMPLER_N_RIGHT),
                         ("p", drawing.SAMPLER_P_LEFT + drawing.SAMPLER_P_RIGHT)]),
    ("letnull_integrator", [("n", drawing.INTEGRATOR_N_LEFT + drawing.INTEGRATOR_N_RIGHT),
                            ("p", drawing.INTEGRATOR_P_LEFT + drawing.INTEGRATOR_P_RIGHT)])])
def test_device_tables_match_netlists(name, rows):
    assert rounded(drawn_devices(rows)) == rounded(schematic_devices(name))


def test_swapped_drain_is_seen():
    rows = [("n", [drawing.Device("a", 2, 0.15, 1, "xp", "inn", "tail", "lvt")])]
    wanted = Counter({("nfet_01v8_lvt", frozenset(("xn", "tail")), "inn", 0.15): 2.0})
    assert rounded(drawn_devices(rows)) != rounded(wanted)


def test_integration_capacitors_match_netlist():
    text = (ROOT / "netlists" / "letnull_integrator.spice").read_text()
    for name, size in (("XCP", drawing.CP), ("XCN", drawing.CN)):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        values = dict(field.split("=") for field in line.split() if "=" in field)
        assert (float(values["w"]), float(values["l"])) == size


def test_ports_labelled_on_metal(tmp_path):
    path = tmp_path / "half.gds"
    drawing.build(str(path))
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == "letnull_rxhalf"
    found = Counter()
    for drawn, text_layer in drawing.LABEL.items():
        metal = db.Region(top.begin_shapes_rec(layout.layer(*drawn)))
        for shape in top.shapes(layout.layer(*text_layer)).each():
            point = shape.text.trans.disp
            assert metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, \
                shape.text.string
            found[shape.text.string] += 1
    assert found == Counter(PORTS + ["outp", "outn"])


def test_channel_reports_clashes():
    layout = db.Layout()
    canvas = drawing.Canvas(layout, layout.create_cell("check"))
    channel = drawing.Channel(canvas, 0, ["a", "b"])
    channel.column(drawing.Terminal("a", 0, -1000, -500), "vss", -2000)
    channel.column(drawing.Terminal("b", 350, -1000, -500), "vss", -2000)
    assert len(channel.finish()) == 1
    channel = drawing.Channel(canvas, 0, ["a", "b"])
    channel.column(drawing.Terminal("a", 0, -1000, -500), "vss", -2000)
    channel.column(drawing.Terminal("a", 200, -1000, -500), "vss", -2000)
    channel.column(drawing.Terminal("b", 800, -1000, -500), "vss", -2000)
    assert channel.finish() == []


def test_close_columns_of_one_net_share_a_via():
    layout = db.Layout()
    canvas = drawing.Canvas(layout, layout.create_cell("check"))
    channel = drawing.Channel(canvas, 0, ["a", "b"])
    channel.column(drawing.Terminal("a", 0, -1000, -500), "vss", -2000)
    channel.column(drawing.Terminal("a", 230, 1000, 1500), "vss", -2000)
    channel.column(drawing.Terminal("a", 900, -1000, -500), "vss", -2000)
    assert channel.finish() == []
    cuts = list(canvas.cell.shapes(layout.layer(*drawing.VIA1)).each())
    assert sorted(shape.bbox().center().x for shape in cuts) == [0, 900]
    metal = db.Region(canvas.cell.shapes(layout.layer(*drawing.MET1)))
    assert metal.merged().count() == 2
