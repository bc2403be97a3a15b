from .cascode import Cascode
from .mirror import Mirror
from .pair import Pair

# Calls a spec file may make
PRIMITIVES = {"Pair": Pair, "Mirror": Mirror, "Cascode": Cascode}
