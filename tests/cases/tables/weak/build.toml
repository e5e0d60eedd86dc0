# gm/ID table build, written by lodegrid-sizer tables
command = "lodegrid-sizer tables --grid tests/cases/tables/weak/grid.toml --out tests/cases/tables/weak --runs build/tables/fixture-runs-weak --jobs 4"
runs = 21
reused = 0
failed = 0
workers = 4
cores = 8
ngspice = "ngspice-45 : Circuit level simulation program"
wall_s = 1.1
cpu_s = 4.0
finished = "2026-12-26T01:45:27+00:00"
written = ["nfet_g5v0d10v5__tt.npz", "nfet_g5v0d10v5__ss_hot.npz", "nfet_g5v0d10v5__fs.npz", "pfet_g5v0d10v5__tt.npz", "pfet_g5v0d10v5__sf.npz", "nfet_05v0_nvt__ss_hot.npz", "nfet_05v0_nvt__ff_cold.npz"]
up_to_date = []
