from .pair import Pair

# Calls a spec file may make
PRIMITIVES = {"Pair": Pair}
