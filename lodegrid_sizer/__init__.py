"""lodegrid-sizer: gm/ID sizing, integer-grid search and layout of analog blocks on SKY130."""

__version__ = "0.1.0"
