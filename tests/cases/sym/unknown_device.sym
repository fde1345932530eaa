cell rg_case
width 20
pin VDD power
device R1 rpoly w=1u l=1u at 10 20
