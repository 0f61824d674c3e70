"""QUAREL product code: efficiency, trim selection and bench running."""
