"""Cell list for make"""

from thadl.circuits import cells

print(" ".join(cells()))
