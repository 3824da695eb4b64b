"""Post-layout verification and Liberty from our own ngspice runs.

``python -m whr.char <template>``: RC extraction (Magic), functional/tie/tap checks at
tt_025C_1v80 and ss_100C_1v60, NLDM Liberty per corner into lib/<template>/, and an
off-grid re-simulation check.  See run.py, bench.py, liberty.py.
"""
