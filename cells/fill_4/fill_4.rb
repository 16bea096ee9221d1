# encoding: utf-8
# fill_4 layout

load File.expand_path("../../layout/row.rb", File.dirname(__FILE__))

Pokick::RowCell.new("fill_4", 4).write(Pokick.output_path("fill_4"))
