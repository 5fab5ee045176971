"""==== model ==============================================================================================
The model of nova-merge: its equations, its parameter set, its figures (model/README.md).
"""
