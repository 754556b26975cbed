# Datasheet test cases

This folder is a small project for tests/test_datasheet.py. It holds its own
configurations and limits with three corners, a few netlists, the sign-off
runs' values, tables and reports, and the records. None of it comes from a
run. The values are chosen so that the least, greatest and worst of each row
are known, and no two corners or samples tie. The tests copy the folder, add
the plots, and change the copy where a case needs it.
