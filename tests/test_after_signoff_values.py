import pytest

from lubeloop.signoff_values import ValuesError, read_values

HEADER = "row,where,value,unit,netlist\n"
POINT = "ss temp=125"
ROWS = ("settling", "ota_step_error")


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_rows_at_the_point_are_read(tmp_path):
    path = write(tmp_path, ["settling,ss temp=125,6.3,%,layout", "settling,tt temp=27,2.4,%,layout",
                            "settling,ss temp=125,1.3,%,schematic", "ota_step_error,ss temp=125,0.3,%,layout"])
    assert read_values(path, ROWS, "layout", POINT) == {"settling": 6.3, "ota_step_error": 0.3}
    assert read_values(path, ["settling"], "schematic", POINT, unit="%") == {"settling": 1.3}


@pytest.mark.parametrize("lines, reason", [
    (["settling,ss temp=125,6.3,%,layout"], "no layout value of ota_step_error"),
    (["settling,ss temp=125,6.3,%,layout", "settling,ss temp=125,6.2,%,layout",
      "ota_step_error,ss temp=125,0.3,%,layout"], "appears twice"),
    (["settling,ss temp=125,six,%,layout", "ota_step_error,ss temp=125,0.3,%,layout"], "has the value"),
    (["settling,ss temp=125,nan,%,layout", "ota_step_error,ss temp=125,0.3,%,layout"], "is nan"),
])
def test_bad_values_fail(tmp_path, lines, reason):
    with pytest.raises(ValuesError, match=reason):
        read_values(write(tmp_path, lines), ROWS, "layout", POINT)


def test_other_unit_fails(tmp_path):
    path = write(tmp_path, ["supply,ss temp=125,661,mA,layout"])
    with pytest.raises(ValuesError, match="not uA"):
        read_values(path, ["supply"], "layout", POINT, unit="uA")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValuesError, match="no "):
        read_values(tmp_path / "values.csv", ROWS, "layout", POINT)
