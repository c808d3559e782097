"""OpenCornerFlops"""
