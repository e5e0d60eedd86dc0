# gm/ID table build, written by lodegrid-sizer tables
command = "lodegrid-sizer tables --grid tests/cases/tables/grid.toml --out tests/cases/tables --runs build/tables/fixture-runs"
runs = 45
reused = 0
failed = 0
workers = 8
cores = 8
ngspice = "ngspice-45 : Circuit level simulation program"
wall_s = 1.8
cpu_s = 11.9
finished = "2026-12-25T20:16:09+00:00"
written = ["nfet_g5v0d10v5__tt.npz", "nfet_g5v0d10v5__ss_hot.npz", "nfet_g5v0d10v5__ff_cold.npz", "nfet_g5v0d10v5__sf.npz", "nfet_g5v0d10v5__fs.npz", "pfet_g5v0d10v5__tt.npz", "pfet_g5v0d10v5__ss_hot.npz", "pfet_g5v0d10v5__ff_cold.npz", "pfet_g5v0d10v5__sf.npz", "pfet_g5v0d10v5__fs.npz", "nfet_05v0_nvt__tt.npz", "nfet_05v0_nvt__ss_hot.npz", "nfet_05v0_nvt__ff_cold.npz", "nfet_05v0_nvt__sf.npz", "nfet_05v0_nvt__fs.npz"]
up_to_date = []
