"""OpenROAD runs on small blocks of kit cells and thadl cells"""
