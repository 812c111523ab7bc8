import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "settle_code.awk"


def settle(trip, supply="1.8", margin="2"):
    result = subprocess.run(["awk", "-v", f"trip={trip}", "-v", f"supply={supply}", "-v", f"margin={margin}",
                             "-f", str(SCRIPT)], capture_output=True, text=True)
    return result.returncode, result.stdout.split()


def test_trip_between_taps_stops_at_the_tap_below():
    # code 10 sits at 0.400 V and code 11 at 0.415 V at 1.8 V
    assert settle("0.4065") == (0, ["10", "12"])
    assert settle("0.4145") == (0, ["10", "12"])
    assert settle("0.4155") == (0, ["11", "13"])


def test_trip_on_a_tap_stops_one_code_lower():
    assert settle("0.415") == (0, ["10", "12"])


def test_taps_scale_with_the_supply():
    # at 1.62 V code 10 sits at 0.360 V
    assert settle("0.3655", supply="1.62") == (0, ["10", "12"])
    assert settle("0.3655") == (0, ["7", "9"])


def test_ends_of_the_range():
    assert settle("0.2") == (0, ["0", "2"])
    assert settle("0.9") == (0, ["31", "31"])
    assert settle("0.71", margin="3") == (0, ["30", "31"])


def test_garbled_or_missing_input_fails():
    assert settle("nan")[0] != 0
    assert settle("")[0] != 0
    assert settle("0.4", supply="0")[0] != 0
    assert settle("0.4", margin="two")[0] != 0
