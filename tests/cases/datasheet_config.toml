include = "cases/datasheet_limits.toml"

[[spec]]
name = "decode_mismatch"
about = "Zero bit errors at 2 mV over mismatch"
figure = "pattern_mismatch.bit_errors"
max = 0
unit = "bits"
at = {vin = 0.002}
samples = 8
corners = ["typ_1p20V_27C"]
