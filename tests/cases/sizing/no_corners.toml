# limits without corners
kind = "cells"
kit = "sky130"
