"""Cell layouts"""
