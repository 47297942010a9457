# ----------------------------------------------------------------------
# test_magic.py
# Checks of the device keys and the Magic script.
# ----------------------------------------------------------------------

from droopguard import magic


def test_distinct_sizes(cells):
    cell = cells["dg_and3_1"]
    keys = magic.distinct(cell)
    sizes = {(device.model, device.w / device.nf, device.l, device.nf) for device in cell.devices}
    assert len(keys) == len(sizes) == 6
    assert all(magic.device_key(device) in keys for device in cell.devices)


def test_unequal_sizes_get_own_keys(cells):
    keeper = cells["dg_and3_1"].device("MKEEP")
    precharge = cells["dg_and3_1"].device("MPRE")
    assert magic.device_key(keeper) != magic.device_key(precharge)


def test_script(cells, tmp_path):
    keys = magic.distinct(cells["dg_and3_1"])
    script = magic.tcl(keys, tmp_path)
    calls = [line.split() for line in script.splitlines() if line.startswith("draw_device ")]
    assert len(calls) == len(keys)
    assert {call[1] for call in calls} == set(keys)

    # generator vias off, one GDS per key in the folder
    for call in calls:
        line = " ".join(call)
        assert "viasrc 0 viadrn 0 viagate 0" in line
        assert call[-1] == str(tmp_path.resolve() / f"{call[1]}.gds")
    assert len({call[-1] for call in calls}) == len(keys)
