# gm/ID table build, written by lodegrid-sizer tables
command = "lodegrid-sizer tables --grid tests/cases/tables/grid.toml --out tests/cases/tables --runs build/tables/fixture-runs --jobs 1"
runs = 6
reused = 0
failed = 0
workers = 1
cores = 8
ngspice = "ngspice-45 : Circuit level simulation program"
wall_s = 2.1
cpu_s = 1.1
finished = "2026-12-26T02:33:08+00:00"
written = ["pfet_g5v0d10v5__ss_hot.npz", "nfet_05v0_nvt__tt.npz"]
up_to_date = ["nfet_g5v0d10v5__tt.npz", "nfet_g5v0d10v5__ss_hot.npz", "nfet_g5v0d10v5__ff_cold.npz", "nfet_g5v0d10v5__sf.npz", "nfet_g5v0d10v5__fs.npz", "pfet_g5v0d10v5__tt.npz", "pfet_g5v0d10v5__ff_cold.npz", "pfet_g5v0d10v5__sf.npz", "pfet_g5v0d10v5__fs.npz", "nfet_05v0_nvt__ss_hot.npz", "nfet_05v0_nvt__ff_cold.npz", "nfet_05v0_nvt__sf.npz", "nfet_05v0_nvt__fs.npz"]
