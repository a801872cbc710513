import os, shutil
shutil.copy(os.environ["SIGNOFF_HEADER"], "build/ring_work/header_%s.spice" % os.environ["SIGNOFF_CORNER"])
