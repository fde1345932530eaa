cell rg_case
width 20
pin A input Metal7 3 10
