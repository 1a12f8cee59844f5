kind = "cells"
kit = "nokit"
