# Measurement test cases

The ac_band.txt records in the folders here are written by make_cases.py, which
is run from the project root (`python tests/cases/make_cases.py`). They are
read by the committed-case tests at the end of tests/test_measure.py.
