"""calstep_ldo loop model"""
