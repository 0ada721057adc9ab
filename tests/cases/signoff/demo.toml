include = "signoff/demo_limits.toml"

[[cell]]
name = "amp"
schematic = ["cells/amp.spice"]

[[bench]]
name = "noise"
deck = "benches/noise.sp"
post = "tclsh scripts/post.tcl noise"  # a trailing comment

[[spec]]
name = "own"
figure = "noise.rms_uv"
max = 50
unit = "uV"
about = "an \"own\" row, |out| * 2 at a_b"

[spice]
include = ["cells/other.spice"]
