GDSII stream, not a Magic layout
