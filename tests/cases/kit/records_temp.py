# Stands in for sg13g2_pycell_lib: notes the temp folder it was given, as the kit's loader
# would use it for <module>_pre.py, and registers no library.
import os
import tempfile

with open(os.environ["MAMLOG_TEST_RECORD"], "w") as record:
    record.write(f"{tempfile.gettempdir()}\n{os.environ.get('TMPDIR', '')}\n")
    with open(os.path.join(tempfile.gettempdir(), "via_stack_code_pre.py"), "w") as scratch:
        scratch.write("")
