# Test cases

make_cases.py holds each case's known answer and writes its raw file. The tests call it once a session into a
temporary folder (tests/conftest.py), so no waveform is kept here. The divider files are ngspice's own output of a
small deck, and the others are written by the script in ngspice's format.
