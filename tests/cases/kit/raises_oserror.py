# Stands in for sg13g2_pycell_lib: fails the way the kit's loader does when another run has
# removed its preprocessed module from the shared temp folder.
import errno

raise OSError(errno.ENOENT, "No such file or directory", "/tmp/via_stack_code_pre.py")
