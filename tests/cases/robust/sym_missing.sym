# expect: cannot open symbolic cell file: No such file or directory
# where: input:tests/cases/robust/no_such.sym
# sym: no_such.sym
# A missing source file: the reason is given.
