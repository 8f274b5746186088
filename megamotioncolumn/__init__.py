"""megamotioncolumn: extractors and the behavioural model of the column."""
