# Stands in for sg13g2_pycell_lib: a PCell module that fails to run, reported the kit's way,
# with the traceback printed to stdout and sys.exit(1).
import sys

print("Traceback (most recent call last):")
print('  File "via_stack_code.py", line 1, in <module>')
print("NameError: name 'GridFix' is not defined")
sys.exit(1)
