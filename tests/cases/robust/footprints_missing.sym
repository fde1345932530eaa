# expect: cannot open footprint file: No such file or directory
# where: input:tests/cases/robust/no_such.footprints
# footprints: no_such.footprints
# A missing footprint file: the reason is given.
cell rg_case_mixed
width 40
pin A input Metal2 5 30
pin B input Metal2 33 30
pin Y output Metal2 24 30
pin VDD power
pin VSS ground
internal E
device Q1 npn13G2 Nx=1 le=0.9u we=0.07u at 20 20
net Q1.C Y
net Q1.B A
net Q1.E E
net Q1.SUB VSS
device M1 nmos model=sg13_lv_nmos w=2u l=0.13u ng=2 at 30 3
net M1.D E
net M1.G B
net M1.S VSS
device R1 rppd w=1u l=1u at 20 35
net R1.A Y
net R1.B VDD
device T1 ptap w=0.78u l=0.78u at 36 3
net T1.SUB VSS
