"""crave: sizing of sub-threshold SRAM cells"""
